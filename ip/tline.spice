* Lumped transmission line, 24 lossy sections, Q of 15 at 60 GHz
.subckt tline a b gnd params: z0=50 deg=30 rdc=0.5
.param w0=3.7699112e11
.param ltot={z0*deg*0.017453293/w0}
.param ctot={deg*0.017453293/(w0*z0)}

* 24 sections keep each under 9 degrees at 200 GHz for lines up to 64 degrees at 60 GHz
xsection1 a n1 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection2 n1 n2 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection3 n2 n3 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection4 n3 n4 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection5 n4 n5 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection6 n5 n6 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection7 n6 n7 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection8 n7 n8 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection9 n8 n9 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection10 n9 n10 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection11 n10 n11 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection12 n11 n12 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection13 n12 n13 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection14 n13 n14 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection15 n14 n15 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection16 n15 n16 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection17 n16 n17 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection18 n17 n18 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection19 n18 n19 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection20 n19 n20 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection21 n20 n21 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection22 n21 n22 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection23 n22 n23 gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
xsection24 n23 b gnd tline_section l={ltot/24} c={ctot/24} rdc={rdc/24}
.ends tline

* one section, shunt capacitance split between its ends
.subckt tline_section a b gnd params: l=10p c=1f rdc=0.02
ca a gnd {c/2}
xwinding a b winding l={l} rdc={rdc}
cb b gnd {c/2}
.ends tline_section
