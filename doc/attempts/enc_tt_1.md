# ENC at tt, attempt 1: more degeneration on the fold source M2
Raising RS2 cut M2's noise current but lifted the fold node; at ss_hot the cascode M3 went into
triode (headroom-bound), so the degeneration was brought back. ENC at tt stayed near 59 e- (noise
bench, schematic, front-end runs of the gain-from-passive-ratios step).
