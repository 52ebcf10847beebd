* code_bits: the trim code's bits b0 (LSB) .. b4 for a bench's code-pin sources; included after
* the bench's `.param code`.
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
