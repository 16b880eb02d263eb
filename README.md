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
so the codes come from kit tie cells through kit buffers. Every block is a transistor circuit, and the loop
closes and locks at typ, slow and fast.

The loop filter counts the VCO's control port. The varactor gates sit behind 1 kohm, so the port reads as
about 3 pF behind 0.5 kohm with its pole near 110 MHz, and the filter is sized with that capacitance in C2
(I_p 200 uA, I_i 20 uA, R 6 kohm, C1 80 pF, C2 0.5 pF). The loop model that will judge bandwidth and
peaking is not built yet.

## Results

Each figure names the run that made it. Every figure here comes from the schematic (no block is drawn yet).

The table comes from `signoff run signoff/goulitclock.toml` in `.ci/run` on a clean clone of commit
60534ad (the lock bench at each corner, and the pump's rail check), which ended SIGNOFF OPEN in 30 minutes
on 8 cores. Two earlier clean-clone runs of the same circuits printed the same figures.

| figure | typ | slow | fast | run |
|---|---|---|---|---|
| locked (rows lock_typ, lock_corners) | 1 | 1 | 1 | settling run |
| phase error at the start, fb minus ref | 103.1 ps | 111.0 ps | 96.9 ps | settling run |
| settling residual, mean of the last 16 cycles of 300 ns | -14.34 ps | -15.35 ps | -20.13 ps | settling run |
| ten cycles on transistors, count and sign (row lock_cycles) | 1 | 1 | 1 | early and late runs |
| VCO cycles in every fb cycle | 32 | 32 | 32 | early and late runs |
| power, both supplies, lane loads (row power at typ) | 45.73 mW | 36.25 mW | 57.60 mW | early run |
| band found, frequency at vc 0.9 V | 7, 16.025 GHz | 3, 16.004 GHz | 12, 16.018 GHz | band search |
| K_v at 16 GHz | 625 MHz/V | 578 MHz/V | 557 MHz/V | VCO fit |
| control port, C and pole | 3.02 pF, 110 MHz | 3.21 pF, 93 MHz | 2.82 pF, 130 MHz | AC run of the VCO at vc 0.9 V |
| thin-oxide pump devices, vc and vi at a rail (row cp_rail_stress) | | | 1.31 V at 125 C | `benches/cp_stress.sp` |

The settling residual is not static phase error. It still holds the slow tail of the loop's overshoot
(`doc/plots/lock_typ.png`) as well as the pump's offset at that vc. Static phase error comes from the pump
bench.

The settling run uses the same transistor bias, reference buffer, PFD, pumps and filter as the whole deck.
Its oscillator and dividers are a bench aid (`benches/behav/vco_divider.sp`) fitted at the corner to the
transistor VCO: frequency and gain from three transient runs, and the control port from an AC run, read as
one capacitor behind one resistor, with the frequency taken from the gate node behind it. Its fb edge is
faster than the TSPC divider's, which the whole transistor run below shows to matter. The early and
late runs are the whole transistor deck (every block of `spice/pll.sp`, lane loads of 99 fF a leg in kit
capacitors, against the 90 fF of four 15 fF lane inputs and 30 fF of route, reference through 50 ohm with
30 ps edges) for ten reference cycles. They start with vc and vi at the lock voltage found on the same deck
and the reference aimed 40 ps ahead of, or behind, the first fb edge. In both runs every reference cycle
holds exactly 32 VCO cycles, and vi and the phase error move the right way relative to each other. The
tuning curves in `doc/plots/tuning_typ.png` come from `make tuning` at typ.

The early and late runs land away from their aim. At typ and fast they start near +21 and -58 ps, and at
slow near -90 and -169 ps, drifting by about -3 ps a cycle, because the oscillator started from the
warm-up's lock estimate runs about 20 MHz fast there. The count and the sign of the correction are judged
on the difference of the two runs, which both offsets share, so the row holds, but neither run starts in
lock at slow.

The whole transistor settling run does not fit in the 30 minutes a corner that a bench may take, so the lock
bench uses the two runs that the specification allows:

- a settling run with the behavioural oscillator and divider, with the bias, reference buffer, PFD, pumps
  and loop filter as transistors;
- ten reference cycles on the whole transistor deck started in lock, once with the reference leading the
  first fb edge by 40 ps and once lagging it, which must show 32 VCO cycles in every reference cycle and a
  correction of the right sign.

`make lock-whole` runs the settling on the whole transistor deck instead: the same warm-up, then 250 ns
from a reference 100 ps ahead of the first fb edge. It is not part of CI. Its result is recorded below.

| whole transistor settling run at typ | value |
|---|---|
| run | `make lock-whole` from commit b47cf5e (the repaired loop), 2026-12-20, 139.9 minutes for the 250 ns transient on one core of the 8-core machine, 146.6 minutes for the whole bench |
| phase error, fb minus ref, first reference cycle | +80.3 ps |
| zero crossing | after about 32 reference cycles (64 ns) |
| largest overshoot | -44.5 ps, near 180 ns |
| settling residual, mean of the last 16 cycles | -41.51 ps (printed as `settled_phase_error_ps` by the bench of that commit) |
| cycles slipped | none, one fb edge in every reference cycle |
| locked, by the bench's rule (last 16 cycles within 50 ps and within 10 ps of each other) | 1 |

The whole transistor loop locks at typ. It crosses zero after about 64 ns and comes to rest without
ringing, as the settling run does, but about 27 ps lower (`doc/plots/lock_typ.png`). The offset comes from
the feedback edge. The TSPC divider's fb edge takes 151 ps from 10 to 90 % at the PFD, against 29 ps for
the bench aid's, and the PFD responds later to the slower edge. The pump bench at typ with its fb source's
edges slowed to match (190 ps ramps) moves the null offset at vc 0.9 V from -2.4 to -40.9 ps
(`doc/notes/pfd-fb-edge.md`). The whole run also shows an alternation of about 3 ps between even and odd
reference cycles, which the settling run does not. The first cut with 20 kohm of gate isolation stayed
unsettled after 160 ns (`doc/notes/lock-whole-settling.md`).

## Set-up

The project needs `signoff`, the sign-off command of this machine's image, together with ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until
every part is built, CI ends with `SIGNOFF OPEN`, and everything that fails stands in `signoff/pending`.

Main job, the lock bench at the typical corner:

    make deps lock

It runs the bench and prints its rows, and then ends in make's Error 1, because `signoff sim` counts the
row model_agreement, whose figure the bench cannot print until the loop model exists. The rows it does
print (lock_typ, lock_corners, lock_cycles, power) are met.

Tests, the unit tests and then `signoff run` over the whole configuration:

    make deps test

`make lock-whole` runs the whole transistor settling run (about two and a half hours). `make tuning`,
`make lock` and `make lock-whole` and then `make plots` redraw the tuning curves and the lock transient in
`doc/plots/` from fresh runs. `python3 benches/hand.py DECK --corner typ` runs any block bench by hand, for
example `benches/vco_port.sp` for the control port. `python3 benches/whole_cost.py` times the whole deck with
single blocks left out (`doc/notes/lock-whole-cost.md`).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, and the levels above them (`vco.sp`, `pll.sp`) |
| benches/ | block benches (ngspice decks), the lock bench, bench aids in `behav/` |
| model/ | measurement code used by the benches |
| signoff/ | configuration, locked limits copy, pending list |
| doc/ | datasheet, plots, design review table, block notes, design-failure notes |
| tests/ | unit tests and their cases |
