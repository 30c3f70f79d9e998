.subckt rx_pad linep linen padp padn
ccouplep linep padp 100n
ccouplen linen padn 100n
cpadp padp 0 200f
cpadn padn 0 200f
.ends rx_pad
