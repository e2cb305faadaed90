.control
set num_threads=1
option method=gear reltol=1e-4
set tstop = 40u

* The currents in braces are written in by measure.startbench, which finds the reference
* branch and the start-up device in the netlist of the run. Without a start-up device the
* command writes 0 for its current and prints no injection_pct.

* OPERATING POINT
* Turn off the transient fallback so a failed operating point stops the run.
optran 1 1 1 0 1u 0
op
let iop = {reference}
set iop = "$&iop"
echo "reference branch at the operating point: $iop A"

* RAMP (0) AND HELD ZERO STATE (1)
let ready_us = 1000
let injection_pct = 100
if $iop < 1u
  echo "reference branch dead at the operating point"
else
  set readies = ( )
  set injections = ( )
  foreach state 0 1
    alterparam held=$state
    reset
    save {probes}
    tran 20n $tstop 0 50n

    let iref = {reference}
    let istart = {start}
    let last = length(time) - 1
    let outside = abs(iref/$iop - 1) gt 0.02
    let ready = 1e6*vecmax(time*outside)
    let injection = 100
    if iref[last] > 1u
      let injection = 100*abs(istart[last])/iref[last]
    end

    * A run that stops early or ends outside the band gets 1000 us.
    if outside[last] > 0.5
      let ready = 1000
    end
    if time[last] < 0.999*$tstop
      let ready = 1000
    end
    echo "state $state: ready after $&ready us, start-up device at $&injection % of the branch"
    set readies = ( $readies $&ready )
    set injections = ( $injections $&injection )
  end

  * WORSE OF THE TWO RUNS
  let ready_us = 0
  foreach value $readies
    if $value > ready_us
      let ready_us = $value
    end
  end
  let injection_pct = 0
  foreach value $injections
    if $value > injection_pct
      let injection_pct = $value
    end
  end
end

echo "ready_us = $&ready_us"
echo "injection_pct = $&injection_pct"
.endc
