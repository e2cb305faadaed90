* VITSA operating point guess for the benches that hold the blocks at their top level
* The reference also has a zero-current solution, so the operating point starts near the running one.
* The levels of benches/channel_nodeset.sp, on blocks placed as xbias, xota and xcmfb.
.nodeset v(xbias.ngate)=0.53 v(xbias.pgate)=0.75 v(nbias)=0.35 v(pbias)=0.74
+ v(cmfb)=0.76 v(xota.d1p)=0.47 v(xota.d1n)=0.47 v(obias)=0.81 v(outp)=0.6 v(outn)=0.6
