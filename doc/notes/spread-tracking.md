# Spread tracking limited by the modulator's noise

model/spread.py reads the instantaneous frequency as the oscillator phase advance over each reference cycle. The phase at a reference edge is the count of oscillator cycles started plus the elapsed part of the present cycle at that cycle's frequency, which is exact for the model's oscillator. The ideal triangle is a least-squares fit of top, depth, start and period over two whole triangles.

The depth comes out at 0.501% at tt, as the profile sets it. The largest error against the fitted triangle is 29 to 46% of the depth at the three corner fits, against 10% in the specification. Nearly all of it is the MASH 1-1-1 quantization noise that the loop passes within each reference cycle (about 1.7 MHz rms, 4.5 MHz peak at tt). Averaged over 32 reference cycles the error is 1.5 to 1.9% of the depth, so the loop itself follows the triangle closely.

The row is read per reference cycle, as the measurement defines it, so it is missed. A lower loop bandwidth would cut the noise but is held up by the bandwidth row, so no fix is made here.
