# goulitclock

goulitclock is a 16 GHz integer-N clock generator IP on IHP SG13G2 for a multi-lane serial receiver. A
500 MHz reference goes in, and quadrature 8 GHz CML clocks come out to four lane samplers. The oscillator is
a linear-transconductance (LiT) LC VCO: an npn13G2 cross-coupled pair whose bases are driven from the tank
through a capacitive divider, so the collector swing stays a ratio k below the base swing and the pair stays
out of saturation. Its bias will be calibrated by the logic for the lowest power that meets a phase-noise
target.

```
ref -> refbuf -+-> pfd -> cp (proportional) -> vc --R-- vi <- cp (integral)     lf: R, C1 at vi, C2 at vc
               |    ^                           |
               |    | fb                        v
               |  tspc_div8 <- cml2cmos <- div2 <- I    vco: vco_core + coil + choke <- bias (vbase, itail)
               |                           divq <------- collectors                   pkdet <- tank
               |                           I, Q -> lanebuf x 2 -> four lanes each
               +-> tspc_div8 -> clk_logic 62.5 MHz
fb, ref -> counter (512-cycle window, reference monitor) -> logic -> codes
```

Every leaf block is a hand-written SPICE subcircuit in `spice/` on the kit's devices. `spice/pll.sp` joins
them into the whole analog part. The logic, the Python loop model and the VCO core layout are not built yet,
so the codes come from kit tie cells through kit buffers. The first loop is the one described here: every
block as transistors, closed and locking at the typical corner.

## Results

Each figure names the run that made it. Every figure here comes from the schematic (no block is drawn yet).

The table comes from `signoff run signoff/goulitclock.toml` on a clean clone of the first-loop commit
(the lock bench at each corner, and the pump's rail check). Every figure is from the schematic.

| figure | typ | slow | fast | run |
|---|---|---|---|---|
| locked (rows lock_typ, lock_corners) | 1 | 1 | 1 | settling run |
| phase error at the start, fb minus ref | 108.0 ps | 115.0 ps | 103.4 ps | settling run |
| settled phase error, last 16 cycles | -13.75 ps | -15.13 ps | -19.80 ps | settling run |
| ten cycles on transistors, count and sign (row lock_cycles) | 1 | 1 | 1 | early and late runs |
| VCO cycles in every fb cycle | 32 | 32 | 32 | early and late runs |
| power, both supplies, lane loads (row power at typ) | 45.48 mW | 36.07 mW | 57.40 mW | early run |
| band found, frequency at vc 0.9 V | 7, 16.024 GHz | 3, 16.003 GHz | 12, 16.015 GHz | band search |
| K_v at 16 GHz | 616 MHz/V | 570 MHz/V | 554 MHz/V | VCO fit |
| thin-oxide pump devices, vc and vi at a rail (row cp_rail_stress) | | | 1.32 V at 125 C | `benches/cp_stress.sp` |

The settling run uses the same transistor bias, reference buffer, PFD, pumps and filter as the whole deck.
The early and late runs are the whole transistor deck (every block of `spice/pll.sp`, lane loads of
99 fF a leg in kit capacitors, against the 90 fF of four 15 fF lane inputs and 30 fF of route, reference through 50 ohm with 30 ps edges) for ten reference
cycles. They start with vc and vi at the lock voltage found on the same deck and the reference 40 ps
ahead of, or behind, the first fb edge. In both runs every reference cycle holds exactly 32 VCO cycles, and
vi and the phase error move the right way relative to each other. The tuning curves in
`doc/plots/tuning_typ.png` come from `make tuning` at typ.

The whole transistor settling run does not fit in the 30 minutes a corner that a bench may take, so the lock
bench uses the two runs that the specification allows:

- a settling run with a behavioural oscillator and divider (`benches/behav/vco_divider.sp`), fitted at the
  corner to the transistor VCO, with the bias, reference buffer, PFD, pumps and loop filter as transistors;
- ten reference cycles on the whole transistor deck started in lock, once with the reference leading the
  first fb edge by 40 ps and once lagging it, which must show 32 VCO cycles in every reference cycle and a
  correction of the right sign.

`make lock-whole` runs the settling on the whole transistor deck instead: the same warm-up, then 160 ns
from a reference 100 ps ahead of the first fb edge. It takes well over an hour on one core and is not
part of CI. Its result is recorded below.

| whole transistor settling run at typ | value |
|---|---|
| run | `make lock-whole`, 2026-12-20, 92.9 minutes for the 160 ns transient on one core of a loaded 8-core machine |
| phase error, fb minus ref, first reference cycle | +82.7 ps |
| phase error after 160 ns | -84 ps, still moving about 0.8 ps a cycle |
| cycles slipped | none, one fb edge in every reference cycle |
| locked, by the bench's rule (last 16 cycles within 50 ps and within 10 ps of each other) | 0 |

The whole transistor loop stayed frequency-locked and pulled the phase error through zero at about 85 ns,
but it overshot to -84 ps and had not settled when the run ended. The settling run with the behavioural
oscillator, started the same way, settled within about 100 ns. That difference is open
(`doc/notes/lock-whole-settling.md`), and a longer whole run is the next step. The run predates the
renaming of the started-in-lock runs, and its log prints the first phase error with the reset pulse's
reference edge in it (619 ps), which the bench now leaves out.

## Set-up

The project needs `signoff`, the sign-off command of this machine's image, together with ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until
every part is built, CI ends with `SIGNOFF OPEN`, and everything that fails stands in `signoff/pending`.

Main job, the lock bench at the typical corner:

    make deps lock

Tests, the unit tests and then `signoff run` over the whole configuration:

    make deps test

`make lock-whole` runs the whole transistor settling run (well over an hour). `make tuning` and then
`make lock plots` redraw the tuning curves and the lock transient in `doc/plots/` from fresh runs. `python3 benches/hand.py DECK --corner
typ` runs any block bench by hand.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, and the levels above them (`vco.sp`, `pll.sp`) |
| benches/ | block benches (ngspice decks), the lock bench, bench aids in `behav/` |
| model/ | measurement code used by the benches |
| signoff/ | configuration, locked limits copy, pending list |
| doc/ | datasheet, plots, design review table, block notes, design-failure notes |
| tests/ | unit tests and their cases |
