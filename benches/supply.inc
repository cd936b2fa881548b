* SUPPLY AND CODE PINS
* The deck sets .param code; each pin takes one bit of it.
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
VDD vdd 0 {vdd}
VD0 d0 0 {vdd*b0}
VD1 d1 0 {vdd*b1}
VD2 d2 0 {vdd*b2}
VD3 d3 0 {vdd*b3}
