Coil and line models: DC resistance and Q
.include models.inc

* impedance of a coil and of its winding alone, 1 A into each
icoil 0 coil dc 1 ac 1
xcoil coil 0 coil l=400p rdc=0.4
iwinding 0 winding dc 1 ac 1
xwinding winding 0 winding l=400p rdc=0.4

* the feedback line between 88 ohm terminations, and its DC resistance alone
vline source 0 dc 0 ac 1
rsource source near 88
xline near far 0 tline z0=88 deg=64 rdc=1.5
rload far 0 88
iline 0 linein dc 1
xlinedc linein 0 0 tline z0=88 deg=64 rdc=1.5

.control
op
let coil_rdc = v(coil)
let winding_rdc = v(winding)
let line_rdc = v(linein)
print coil_rdc winding_rdc line_rdc
wrdata dc.dat coil_rdc winding_rdc line_rdc
ac lin 191 10g 200g
let transmission = 2*v(far)/v(source)
wrdata ac.dat v(coil) v(winding) transmission
.endc
.end
