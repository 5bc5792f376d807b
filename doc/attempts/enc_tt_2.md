# ENC at tt, attempt 2: input device width and length
M1 swept in width and length: L = 0.35 um was best, 55.5 to 57.7 e- with the shaping (noise bench,
schematic). M1 is 46.7 e- of the total (channel thermal 37.6, induced gate 22.7, flicker 16.0); 50 e-
at 100 ns peaking needs 1.5 to 2x its current, over the 16 uW power row.
