# Calibration case indexed past its predictions

The logic bench's case calibration_meets_target failed in the first clean-clone CI run of the whole
configuration (1 failure of 13), with an IndexError in the case's own check, not in the logic.

The case sets the target to the prediction at vb 6 of a full sweep, with C0 one dB worse than fitted, and
then checked that the kept code's prediction was at or below the one at vb 6. The predictions list holds
only the codes that the calibration stepped through. When the bench was written, the predictor package
came from the first small sweep, whose predictions fell as vb rose, so the calibration stepped to vb 6. The
full `make fit` sweep later gave positive vb and it coefficients (`doc/notes/noise-bias-pushing.md`), so
vb 0 already meets that target and the list has one entry.

The logic kept vb 0, which is the first code at or below the target and the lowest-power one, as it should.
The case now checks that the kept code is the last one the calibration evaluated and lies at or below vb 6.
`calibrate` already checks that vb equals the expected first code that meets the target. The bench then ran
13 cases with no failure (`python3 benches/logic.py` outside signoff).
