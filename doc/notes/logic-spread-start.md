# Spread profile started from the top

The first divider control with the profile took the spread step and the spread enable in the same handshake, and started the profile in the same div_clk cycle. A stopped profile waits at its centre, 800 steps below 0xFFFFFF, but until that cycle it had computed the centre from the old step of zero, so it started at the top while its ramp counter said it was at the centre. The falling ramp then stopped 800 steps short, the rising ramp ran 800 steps past the top, and the fraction wrapped. The mean ratio over three triangles was 27.50 instead of 27.93, seen in a direct run of sigtide_divctl.

The fix delays the profile's enable by one div_clk cycle after the configuration is taken (spread_run in sigtide_divctl), so the centre is computed from the new step before the first step, and the modulator switches to the profile in that same cycle. tb_profile now configures the spread through sigtide_divctl, checks that the first fraction is the centre and the next one a step below, and checks the mean ratio over three triangles.
