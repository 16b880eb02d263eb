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

RESULTS_TABLE

The whole transistor settling run does not fit in the 30 minutes a corner that a bench may take, so the lock
bench uses the two runs that the specification allows:

- a settling run with a behavioural oscillator and divider (`benches/behav/vco_divider.sp`), fitted at the
  corner to the transistor VCO, with the bias, reference buffer, PFD, pumps and loop filter as transistors;
- ten reference cycles on the whole transistor deck started in lock, once with the reference leading the
  first fb edge by 40 ps and once lagging it, which must show 32 VCO cycles in every reference cycle and a
  correction of the right sign.

WHOLE_RUN

## Set-up

The project needs `signoff`, the sign-off command of this machine's image, together with ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until
every part is built, CI ends with `SIGNOFF OPEN`, and everything that fails stands in `signoff/pending`.

Main job, the lock bench at the typical corner:

    make deps lock

Tests, the unit tests and then `signoff run` over the whole configuration:

    make deps test

`make lock-whole` runs the whole transistor settling run (well over an hour), `make tuning plots` redraws the
tuning curves and the lock transient in `doc/plots/` from fresh runs. `python3 benches/hand.py DECK --corner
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
