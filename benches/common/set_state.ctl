let bit0 = state - 2*floor(state/2)
let bit1 = floor(state/2) - 2*floor(state/4)
let bit2 = floor(state/4) - 2*floor(state/8)
let bit3 = floor(state/8) - 2*floor(state/16)
let bit4 = floor(state/16)
alterparam p0 = $&bit0
alterparam p1 = $&bit1
alterparam p2 = $&bit2
alterparam p3 = $&bit3
alterparam p4 = $&bit4
reset
