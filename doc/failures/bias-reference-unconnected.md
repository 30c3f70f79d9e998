# Bias reference left unconnected

The first whole-lane operating point (tt_27C_1v80) showed vbn at 0 V, so no tail carried current and every CML node sat at its supply.

Cause: the bias block's diode was drawn on vbn, and its iref port connected to nothing inside. The block benches had tied iref to vbn outside the block, which hid it.

Fix: the diode now sits on iref and reaches vbn through a 10 kohm res_high_po and the 1.8 pF MIM capacitor, which also filters the tail-gate kicks. vbn reads 0.841 V at tt in the lane, and the benches feed iref as the lane does.
