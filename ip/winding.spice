* Lossy winding: drawn-metal DC resistance and skin loss, Q of 15 at 60 GHz
.subckt winding a b params: l=100p rdc=0.2
.param w0=3.7699112e11

* The 60 GHz loss above the DC resistance sits in two R parallel L sections, fitted so the
* total resistance rises about as the square root of frequency from 25 to 200 GHz (Q of 15
* at 60 GHz, 20.5 at 107 GHz). Their inductance falls away with frequency, so l is the value
* at 60 GHz and the winding reads about 19% more at DC.
.param rac={w0*l/15 - rdc}
.param rskin1={1.0412*rac} lskin1={rskin1/(6.2831853*25.74e9)}
.param rskin2={1.2687*rac} lskin2={rskin2/(6.2831853*185.12e9)}
.param louter={l - lskin1/(1+(60/25.74)**2) - lskin2/(1+(60/185.12)**2)}

rmetal a m1 {rdc}
louter m1 m2 {louter}
rskin1 m2 m3 {rskin1}
lskin1 m2 m3 {lskin1}
rskin2 m3 b {rskin2}
lskin2 m3 b {lskin2}
.ends winding
