# Charge at zero error in the loop model

## What failed

After the pump got its DC-coupled drive, model_agreement read 30.9, 36.8 and 28.2 % at typ, slow and
fast (clean-clone CI run of c92d1e0). The model's leak into vc, -3.1 uA at typ, moved its null to about
+14 ps, where the transistor runs settled a few ps below zero. The model was also slower than the
transistors after the step.

We ran the lock bench's decks by hand at typ (band 8, lock voltage 0.927 V, schematic) with the currents
into vc and vi saved. The phase step against the model of that time read 37.9 %, the model ending at
+14.3 ps and the run at -5.6 ps.

## Cause

The leak was not a current. The pump deck's charge at zero error was -2.2 fC a cycle, and rectangular
pulses of the gains read at +-150 ps (279 uA up, 228 uA down) over the deck's own widths (91.4 ps up,
94.1 ps down) give +4.0 fC. The difference, -6.2 fC a cycle, was booked as -3.1 uA. The pump is far
from rectangular pulses of fixed gain:

- The up current follows its gate signal about 150 ps late and then falls off slowly, still 14 uA
  0.3 ns after a 244 ps pulse ends. A 76 ps up pulse (fb leading) gives almost no up current.
- The PFD's widths move with the error. With the pump deck's 50 ohm sources they are 91.4 and 94.1 ps
  at zero error, 244.5 and 78.5 ps with fb 150 ps late, and 75.7 and 247.9 ps with fb 150 ps early.
- At a held error the charge a cycle grows for several cycles while the replica amplifier trims the up
  source: +38.6 to +43.5 fC over eight cycles at +150 ps in the pump deck, and +31.3 to +38.7 fC over
  six cycles at about +105 ps in the phase step, where vc carries the ripple of every pulse.
- The reference buffer's delay settles during a run, so its edges at the PFD come 10 to 11 ps earlier
  after 60 cycles while the source keeps time. The model's reference kept time, and the 10 ps showed
  as disagreement.

The charge a cycle against the error, swept on the phase step's own deck at 0.927 V, is steep near
zero. Its slope is about 560 uA between -10 and +12 ps and 286 uA between -144 and +164 ps, so the
+-150 ps gains gave the model about half the gain that the loop has near lock.

| error | into vc | into vi |
|---|---|---|
| -143.8 ps | -34.02 fC | -3.867 fC |
| -30.9 ps | -11.84 fC | -1.271 fC |
| -10.0 ps | -3.05 fC | -0.326 fC |
| +0.8 ps | +2.76 fC | +0.316 fC |
| +12.1 ps | +9.07 fC | +1.008 fC |
| +33.4 ps | +19.06 fC | +2.084 fC |
| +94.0 ps | +35.36 fC | +3.780 fC |
| +163.8 ps | +54.07 fC | +5.671 fC |

## Fix

The settling runs' model now comes from a charge table made on their own deck halfway between vpre and
the lock voltage, with the aid held at 16 GHz and the reference edges moved to hold 13 errors from -150
to +150 ps for five cycles each (`doc/blocks/model.md`). Rectangular pulses carry the slopes to the
ends of the table, and the rest of each row's charge is added at the PFD's reset as a charge that
depends on the error. The model's reference edges move as the run's own did. The lock bench no longer
runs the pump deck or the phase-path decks.

With the same hand runs at typ the phase step read 6.7 % without the reference drift and 4.2 % with
it, and the run from vpre 4.6 %. Pumps and charges at half and twice these values read 45.4 and
51.0 % (phase step) and 59.4 and 58.9 % (from vpre).

`signoff sim` of the lock bench at commit 4b86981 (two workers, one table for each run, schematic)
then read model_agreement 4.7 % at typ, 5.4 % at slow and 4.0 % at fast, the worst of the phase step
(4.7, 4.6 and 4.0 %) and the run from vpre (4.5, 5.4 and 3.6 %). The tables cross zero charge at
+3.1, +9.5 and +3.6 ps, and the settling residuals from vpre are +5.6, +16.8 and +3.2 ps. With one table
for both runs (commit e177fcb) the bench at slow read 5.4 % again.

## Loop gain near lock

With the slopes of the table in the closed form (typ, band 8, K_v 518 MHz/V) the bandwidth and peaking
are 10.2 MHz and 2.36 dB for the slope from +0.8 to +12.1 ps, 9.27 MHz and 1.94 dB from -30.9 to
+22.9 ps, and 6.16 MHz and 0.94 dB from end to end. The model bench still reads bandwidth and peaking
with the +-150 ps gains of its pump deck (vc held), which give 4.75 to 6.07 MHz at typ in CI. The
settling runs agree with the model that has the steep slope, so the bandwidth and peaking rows near
lock are likely missed. This was not changed in the model bench.
