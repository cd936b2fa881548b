loop of known gain for the double-injection probe
* y drives an RC pole (node n); a transconductor returns -gm*v(n) into x, loaded by ro, co and ri.
.param gm=10m ro=10k co=1p ri=20k rp=1k cp=10p
Vt y x dc 0 ac 1
It 0 x dc 0 ac 0
Ri y 0 {ri}
Rp y n {rp}
Cp n 0 {cp}
G1 x 0 n 0 {gm}
Ro x 0 {ro}
Co x 0 {co}
.control
ac dec 10 1k 10g
wrdata run1.txt v(x) v(y)
alter Vt acmag=0
alter It acmag=1
ac dec 10 1k 10g
wrdata run2.txt i(Vt)
.endc
.end
