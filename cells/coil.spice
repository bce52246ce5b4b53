* off-macro tank coil
* Lumped model: series R for Q = 10 at 2.5 GHz and a shunt C for self-resonance near 10 GHz.
* The coil stays outside the layout, so it is a model, not a kit device.
.subckt coil a b
.param lcoil=6.25n
L1 a m {lcoil}
R1 m b {2*3.14159265*2.5e9*lcoil/10}
C1 a b {1/((2*3.14159265*10e9)**2*lcoil)}
.ends coil
