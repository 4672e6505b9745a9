# Band search compared counts in the wrong units

The sequencer compares a count with the target as a ratio. The first version scaled the target to units of 2^-13 of the ratio, but took 28 c for a count c over 2048 cycles, which is the ratio in units of 2^-11. Every measured ratio was a quarter of the target, so the binary search kept every bit and chose band 15, and the acceptance step failed with cause 3. The tb_sequencer nominal case showed it.

The fix keeps every ratio in units of 2^-11. A 2048-cycle count is then 28 c, a 256-cycle count is 8 x 28 c, and the target is 27 x 2048 plus the fraction shifted right by 13 bits, which leaves a resolution of about 0.04 count.
