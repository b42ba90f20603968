* The phase word's sources are altered, not reparsed, so the next operating point costs no reset.
let vsup = @vdd[dc]
let level0 = vsup*(state - 2*floor(state/2))
let level1 = vsup*(floor(state/2) - 2*floor(state/4))
let level2 = vsup*(floor(state/4) - 2*floor(state/8))
let level3 = vsup*(floor(state/8) - 2*floor(state/16))
let level4 = vsup*floor(state/16)
alter vp0 dc = $&level0
alter vp1 dc = $&level1
alter vp2 dc = $&level2
alter vp3 dc = $&level3
alter vp4 dc = $&level4
