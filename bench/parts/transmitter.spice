.subckt transmitter srcp srcn outp outn
rsrcp srcp outp 50
rsrcn srcn outn 50
cpadp outp 0 200f
cpadn outn 0 200f
.ends transmitter
