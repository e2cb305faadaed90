import math

import pytest

from measure import switches

# A NETWORK IN RANGE B
# xswbp is drawn as two fingers with drain and source swapped in one, and xswan has its drain on xn.
LISTING = """\
\t* switches test

   10 : .subckt sg13_lv_nmos d g s b params: w=0.35u l=0.34u ng=1
   13 : nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp w={w} l={l}
   15 : .ends
   16 : .subckt sg13_lv_pmos d g s b params: w=0.35u l=0.28u ng=1
   18 : nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp w={w} l={l}
   19 : .ends
   20 : .subckt fbnet vdd vss gsel inp inn xp xn
   21 : xswap tp3 sela xp inp sg13_lv_pmos 32u 0.13u 8
   22 : xswbp xp selb tp1 inp sg13_lv_pmos 16u 0.13u 4
   23 : xswbq tp1 selb xp inp sg13_lv_pmos 16u 0.13u 4
   24 : xswan xn sela tn3 inn sg13_lv_pmos 32u 0.13u 8
   25 : xswbn tn1 selb xn inn sg13_lv_pmos 32u 0.13u 8
   26 : xinvbn selb gsel vss vss sg13_lv_nmos 1u 0.13u 1
   27 : xinvan sela selb vss vss sg13_lv_nmos 1u 0.13u 1
   28 : .ends fbnet
   30 : xdut vdd 0 gsel inp inn xp xn fbnet
"""
TAPS = ["xdut.tp1", "xdut.tp3", "xdut.tn1", "xdut.tn3"]

# VDS, IDS, GDS, IDE, ISE as PSP prints them for a PMOS, currents with their sign turned
NOMINAL = {
    "xswap": (0.018, 6.6e-14, 1.4e-11, -3e-12, -4e-12),   # off, 4 pA at its leakier end
    "xswbp": (0.0, 0.0, 4.5e-3, -1e-10, -1e-10),          # on, two fingers of 4.5 mS: 111.11 Ohm
    "xswbq": (0.0, 0.0, 4.5e-3, -1e-10, -1e-10),
    "xswan": (-0.018, -6.6e-14, 1.4e-11, 7e-12, 2e-12),   # off, 7 pA
    "xswbn": (0.0, 0.0, 8e-3, -2e-10, -2e-10),            # on, 125 Ohm
}
CAPACITANCE = {"p": 120e-15, "n": 135e-15}
FREQUENCY = 1e6


def show_text(values):
    lines = []
    for name, numbers in values.items():
        lines += [f"n.xdut.{name}.nsg13_lv_pmos:", f"    model              = xdut.{name}:sg13g2_lv_pmos_psp"]
        lines += [f"{key:>11} {value:>20.6g}" for key, value in zip(switches.VALUES, numbers)]
    lines += ["n.xdut.xinvbn.nsg13_lv_nmos:", "        vds                    0"]
    return "\n".join(lines) + "\n"


def ac_text(farad, conductance=1 / 750, voltage=2.25e-3 + 4.66e-2j):
    current = (conductance + 2j * math.pi * FREQUENCY * farad) * voltage
    return (f" {FREQUENCY:.10e}  {voltage.real:.10e}  {voltage.imag:.10e}"
            f"  {FREQUENCY:.10e}  {current.real:.10e}  {current.imag:.10e} \n")


def run(folder, values=None, listing=LISTING, ac=None, inputs=("xp", "xn")):
    (folder / "netlist.txt").write_text(listing)
    (folder / "switches.txt").write_text(show_text(values or NOMINAL))
    records = []
    for side, text in (ac or {side: ac_text(farad) for side, farad in CAPACITANCE.items()}).items():
        (folder / f"input{side}.txt").write_text(text)
        records.append(str(folder / f"input{side}.txt"))
    return switches.main([str(folder / "netlist.txt"), str(folder / "switches.txt"),
                          "--inputs", *inputs, "--taps", *TAPS, "--ac", *records])


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def changed(**changes):
    return {**NOMINAL, **changes}


# KNOWN ANSWERS

def test_figures_of_the_worse_input(tmp_path, capsys):
    assert run(tmp_path) == 0
    out = capsys.readouterr().out
    found = figures(out)
    assert found["on_ohm"] == pytest.approx(125.0, abs=0.01)
    assert found["capacitance_pf"] == pytest.approx(0.135, abs=1e-4)
    assert found["leakage_na"] == pytest.approx(0.007, abs=1e-6)
    assert "xp: on switch to xdut.tp1, 111.11 Ohm" in out
    assert "xn: off switch to xdut.tn3, 7 pA at its leakier end" in out


def test_worse_input_in_the_other_order(tmp_path, capsys):
    values = changed(xswbp=NOMINAL["xswbn"], xswbq=(0.0, 0.0, 1e-12, 0.0, 0.0), xswbn=(0.0, 0.0, 9e-3, 0.0, 0.0),
                     xswap=(0.018, 6.6e-14, 1.4e-11, -9e-12, -11e-12))
    ac = {"p": ac_text(150e-15), "n": ac_text(110e-15)}
    assert run(tmp_path, values, ac=ac) == 0
    found = figures(capsys.readouterr().out)
    assert found["on_ohm"] == pytest.approx(125.0, abs=0.01)
    assert found["capacitance_pf"] == pytest.approx(0.150, abs=1e-4)
    assert found["leakage_na"] == pytest.approx(0.011, abs=1e-6)


def test_capacitance_apart_from_the_conductance(tmp_path, capsys):
    ac = {"p": ac_text(120e-15, conductance=1 / 300), "n": ac_text(60e-15, conductance=1 / 3000)}
    assert run(tmp_path, ac=ac) == 0
    assert figures(capsys.readouterr().out)["capacitance_pf"] == pytest.approx(0.120, abs=1e-4)


# SWITCHES NOT WHERE THEY SHOULD BE

@pytest.mark.parametrize("values, message", [
    (changed(xswap=(0.018, 1e-6, 2e-3, 1e-6, 1e-6)), "neither is clearly on"),
    (changed(xswbn=(0.0, 0.0, 1e-11, 0.0, 0.0)), "neither is clearly on"),
    (changed(xswan=(0.0, 0.0, 1.4e-11, 7e-12, 2e-12)), "too little to measure its leakage"),
])
def test_switch_states_that_fail(tmp_path, capsys, values, message):
    assert run(tmp_path, values) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("xswap tp3 sela xp inp", "xswap tp3 sela xq inp", "xp has switches to 1 tap(s)"),
    ("xswan xn sela tn3 inn", "xswan xr sela tn3 inn", "xn has switches to 1 tap(s)"),
    ("xswap tp3 sela xp inp", "xswap tp3 sela tp1 inp", "not from one OTA input to a tap"),
])
def test_switch_nets_that_fail(tmp_path, capsys, old, new, message):
    assert run(tmp_path, listing=LISTING.replace(old, new)) == 1
    assert message in capsys.readouterr().err


def test_switch_without_values_fails(tmp_path, capsys):
    values = dict(NOMINAL)
    del values["xswbq"]
    assert run(tmp_path, values) == 1
    assert "no vds, ids, gds, ide, ise for n.xdut.xswbq.nsg13_lv_pmos" in capsys.readouterr().err


# BROKEN AC RECORDS

@pytest.mark.parametrize("text, message", [
    (ac_text(120e-15, voltage=0j), "the input does not move"),
    (ac_text(-120e-15, conductance=1 / 750), "not capacitive"),
    ("", "no data"),
    ("1e6 0.1 0.2\n", "columns"),
])
def test_broken_ac_record_fails(tmp_path, capsys, text, message):
    assert run(tmp_path, ac={"p": text, "n": ac_text(100e-15)}) == 1
    assert message in capsys.readouterr().err


def test_record_count_must_match_the_inputs(tmp_path, capsys):
    assert run(tmp_path, ac={"p": ac_text(100e-15)}) == 1
    assert "1 AC records for 2 OTA inputs" in capsys.readouterr().err


def test_missing_files_fail(tmp_path):
    assert run(tmp_path) == 0
    base = [str(tmp_path / "netlist.txt"), str(tmp_path / "switches.txt"), "--inputs", "xp", "xn",
            "--taps", *TAPS, "--ac", str(tmp_path / "inputp.txt"), str(tmp_path / "inputn.txt")]
    for place in (0, 1, len(base) - 1):
        argv = list(base)
        argv[place] = str(tmp_path / "none.txt")
        assert switches.main(argv) == 1
