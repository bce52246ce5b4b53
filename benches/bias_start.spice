* kolclapp operating-point start
* The command benches (trim, model, power-up, band step, settling) include this after the fixture.
* From scratch the macro's operating point needs source stepping at some conditions and fails outright
* at others (ff, 125 C, 1.62 V, amplitude code 5, without the divider), and ngspice then runs on from a
* wrong bias. These levels are typical's within about 0.15 V at every corner; they only start the
* solution and are then released. The deck benches keep the plain start, whose readings tune_monotonic
* was set against: a different start moves a bands reading by up to 0.01%, inside the solver's tolerance.
.nodeset v(xdut.xbias.pbias)={vdd-1.18} v(xdut.xbias.pbiasf)={vdd-1.18} v(xdut.xbias.wpb)={vdd-1.06}
.nodeset v(xdut.xbias.wpbf)={vdd-1.06} v(xdut.xbias.vx)=1.14 v(xdut.xbias.vxt)=1.10 v(xdut.vg)=1.33
.nodeset v(xdut.xbias.vgs)=0.49 v(xdut.xbias.nsink)=0.70 v(xdut.xbias.nsinkf)=0.70 v(xdut.xbias.ncass)=1.07
.nodeset v(xdut.vw)=1.48 v(xdut.xbias.wt)=0.90 v(xdut.xbias.vbs)=0.23 v(xdut.vb)=0.23 v(xdut.xbias.vbw)=0.55
.nodeset v(iref)=0.69 v(xdut.xbias.det)=0.12
