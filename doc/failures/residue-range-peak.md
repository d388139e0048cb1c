# Residue range missed with a sample on the sine's peak

residue_sine gave a largest residue of 100.07 % of Vref at ff_hot, against at most 100 % (`signoff sim signoff/incline_hold.toml residue_sine --corner ff_hot --samples 0`, on 4825d71).

Cause: a full-scale input holds a residue of exactly Vref in the residue mode (2 x 150 mV - 150 mV), so a sample on the sine's peak meets the row only when the stage's gain and offset errors happen to be negative. The deck's phase was meant to keep every sample 4.5 degrees off the nearest peak, but it took the sampling instant from an estimate of the plate lag. Fitted from the held residues of the four corners (the sampled input is (residue + D Vref) / 2), the nearest sample sat 3.43 degrees after the positive peak at tt, 2.23 at ff_hot, 0.51 at ss_cold and 0.59 at ss_hot: the sampling instant moves with the clock generator and the tracking switches by 2.9 degrees of the 7.6 MHz sine between the corners. At ff_hot the sample 2.2 degrees off the peak (ideal 99.85 %) and a gain 0.12 % above two gave 100.07 %.

Fix: the phase moves from -22.1 to -19.6 degrees. The samples fall 9 degrees apart on the sine, so with the 2.9 degree spread the nearest sample now stays at least 3.0 degrees off every peak at every corner, where the ideal residue is 99.73 % of Vref. The row still sees a wrong code anywhere on the sine (a residue beyond 100 % by far more than these errors). In the CI run of commit 6d23cf0, fitted the same way, the nearest samples sat 4.22 (tt), 3.01 (ss_cold), 3.09 (ss_hot) and 4.26 (ff_hot) degrees off the peaks, and residue_range was 99.58 to 99.67 % of Vref.

Later repair: a figure set by the sample nearest the sine's peak could not see a wrong decision, so residue_sine now walks a sine 1/3600 of the clock below 8 MHz through both thresholds, with no sample near a peak, and residue_range is the largest excess of a residue over its ideal value as a share of what the ideal leaves to Vref (29.5 % at worst, ss_cold, in the CI run of commit f9ad75e). The phase above no longer applies.
