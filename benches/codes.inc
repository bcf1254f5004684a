* a four-bit code as static levels on the logic supply

.subckt code bit0 bit1 bit2 bit3 word=0
vbit0 bit0 0 {vddd*(floor(word/1)-2*floor(word/2))}
vbit1 bit1 0 {vddd*(floor(word/2)-2*floor(word/4))}
vbit2 bit2 0 {vddd*(floor(word/4)-2*floor(word/8))}
vbit3 bit3 0 {vddd*(floor(word/8)-2*floor(word/16))}
.ends
