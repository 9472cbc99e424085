* Lumped coil, Q of 15 at 60 GHz
.subckt coil a b params: l=100p rdc=0.2
xwinding a b winding l={l} rdc={rdc}

* winding capacitance puts the self-resonance at 250 GHz
cp a b {1/((1.5707963e12)**2*l)}
.ends coil
