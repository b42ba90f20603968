Rp0 sp0 phase0 1k
Rp1 sp1 phase1 1k
Rp2 sp2 phase2 1k
Rp3 sp3 phase3 1k
Rp4 sp4 phase4 1k
