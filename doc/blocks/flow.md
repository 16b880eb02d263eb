# flow

The logic (`ctrl_top` and its modules in `rtl/`) goes through the kit's stock OpenROAD flow, ORFS in
`$FLOW_HOME` with its ihp-sg13g2 platform, unchanged. `flow/config.mk` is the design's configuration and
`flow/run.py` runs the flow on two threads, times the result at each corner, estimates its power and runs
the kit's DRC deck on its GDS. `make flow` runs it by hand into `build/flow`, and the bench `flow` of
`signoff/goulitclock.toml` runs it in CI, once, with no analog corner.

## Set-up

| item | setting | why |
|---|---|---|
| front end | Yosys with the built-in read_slang, `pn_coef_pkg.sv` first | the package holds the predictor's reset values |
| clock | clk_logic, 16 ns (62.5 MHz), 0.2 ns of uncertainty | the reference over 8 |
| derate | 5 % early and 5 % late, in the SDC | the flow repairs with the same derate that the slack is judged with |
| ports | 20 % of the period in and out, sg13g2_buf_2 drivers, 10 fF loads | the host port and the analog part's pins are synchronous to clk_logic or pass synchronisers |
| floorplan | 40 % utilisation, a square die of 395.25 um | |
| corners | CORNERS = slow fast, hold and setup margins of 0.1 ns | the stock flow repairs one corner unless both are named |
| clock tree | clusters of at most 8, buffers every 100 um | the kit's Liberty limits fanout to 8 |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's own tracks miss the cells' grid, and routing then takes about three times as long |
| global-route adjustment | 0.8 on Metal2, 0.4 on Metal3, 0.3 on Metal4 and Metal5 | Metal2 is left mostly to pin access; at 0.3 on every layer detailed route began with 1,428 violations and took twice as long |
| fill | sg13g2_fill_1 and sg13g2_fill_2 only | decap cells as fill break the kit's deck |

The flow's own `make lvs` fails as installed, so the logic has no LVS. The flow's own DRC step uses the
kit's minimal deck and is not run.

## Checks

- Route violations are the final count of the detailed router (`5_2_route.json`).
- Slack is timed by OpenSTA on `6_final.odb` with the parasitics that the flow extracts (`6_final.spef`),
  one Liberty corner loaded at a time (`flow/sta.tcl`): slow (1.08 V, 125 C) and fast (1.32 V, -40 C), with
  the SDC's derate and propagated clocks.
- The derate figure is read back from the final SDC, as the smaller of its early and late parts.
- Power is OpenSTA's `report_power` at the typical Liberty corner (1.20 V, 25 C) with 10 % activity on every
  input and the clock at 62.5 MHz. It is an estimate without a simulated workload.
- DRC is the kit's whole KLayout deck (`run_drc.py`, its main rule tables and its maximal rule set) on
  `6_final.gds`, without its global density rules. Those rules hold for a whole chip, and the kit's filler
  script fills only inside a seal ring. On the logic alone they read Activ 26 %, Metal1 22 %, Metal2 to
  Metal5 1.1 to 8.6 % and TopMetal1 and TopMetal2 10 % against minimums of 35 % and 25 % (the whole deck with its density rules, by hand on the GDS of a
  trial run of the same flow files on four threads). The deck's two parts run side by side, one KLayout
  each on one thread, in the runner's flat mode, and the runner's own code merges their databases.

## Results

From `signoff sim` of the bench on d90bcbe, beside other bench runs on the machine. It took 8.9 minutes
and 12.8 core-minutes: place and route 5.0 minutes on two threads and the DRC deck's two parts 3.8 minutes
side by side. The script run by hand on the same files gave the same figures.

| figure | value | limit |
|---|---|---|
| detailed-route violations | 0 | 0 |
| errors of the kit's DRC deck, density rules aside | 0 | 0 |
| setup slack, slow / fast | 7.101 / 11.43 ns | at least 0 |
| hold slack, slow / fast | 0.4781 / 0.0801 ns | at least 0 |
| derate | 5 % | at least 5 % |
| power at typ, 10 % input activity | 4.80 mW | 0.5 mW in the budget |
| cells, of them flip-flops | 4051 (without fill), 410 | |
| cell area | 62,143 um2 | |

Nearly all the power is clocked. With no data activity at all the same report on the trial run reads 2.79 mW, of which the
clock tree takes 1.45 mW and the flip-flops' clock pins 1.34 mW. The logic has no clock gating. The
platform's configuration lists the kit's clock-gate cells as cells not to use. The 0.5 mW of the budget was
an estimate, not a run, and the power row with the logic added is missed (see the datasheet's Results).
