# ENC at tt, attempt 3: power moved to the input branch
Less current in the follower and the load branch to free power for M1: within 16 uW ENC stayed at
59 e- (noise bench, schematic). On the drawn core the final design reads 61.2 e- at tt (clean-clone
run of commit c4b922f).
