* VITSA operating point guess for the benches that hold the channel as xdut
* The reference also has a zero-current solution, so the operating point starts near the running one.
* The levels are those of the running channel at tt with the rail at 0.9 V and no rail current.
.nodeset v(xdut.xbias.ngate)=0.53 v(xdut.xbias.pgate)=0.75 v(xdut.nbias)=0.35 v(xdut.pbias)=0.74
+ v(xdut.cmfb)=0.76 v(xdut.xota.d1p)=0.47 v(xdut.xota.d1n)=0.47 v(xdut.obias)=0.81 v(outp)=0.6 v(outn)=0.6
