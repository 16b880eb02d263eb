import copy

import numpy as np

from loop_decks import F_REF, PUMP_ERROR, RATIO, T_REF, V_START
from model import loop_fit
from model.loop import BANDS, LoopParameters, Tuning

PUMP_VCS = [0.4, 0.9, 1.4]
# 0.1 V steps over the window. The extracted core's varactor slices step sharply, and the cubic through a
# 0.25 V grid read K_v 111 MHz/V at fast where 0.1 V steps of bench vcogain read 252 at the least.
TUNING_GRID = [round(0.4 + 0.1 * step, 2) for step in range(11)]


def loop_blocks(bench, vc):
    """Pumps, PFD pulse and filter at the corner, each run on one worker at a time."""
    single = copy.copy(bench)
    single.workers = 1
    rows, pulses = single.pump_rows(PUMP_VCS)
    currents = loop_fit.pump_charges(rows, PUMP_ERROR)
    for held, (up, dn) in pulses.items():
        currents[held].update(up_width=up, dn_width=dn)
    widths = single.pulse_fit(vc)
    passive = single.filter_fit()
    return dict(currents=currents, widths=widths, passive=passive, vpre=single.preset_level())


def loop_parameters(blocks, vc, tuning, port, window=None):
    pumps = loop_fit.pump_at(blocks["currents"], vc)
    widths = blocks["widths"]
    pulse, skew = loop_fit.pulse_and_skew(widths["up_width"], widths["dn_width"], widths["lag"])
    # The leak is what the pump deck's charge at zero error holds beyond its own pulses, so pulse and
    # skew come from the real ref and fb edges and do not move the leak.
    leak_vc, leak_vi = loop_fit.leaks(pumps, *loop_fit.pulse_and_skew(pumps["up_width"], pumps["dn_width"], 0.0),
                                      T_REF)
    extra = {} if window is None else dict(window=window)
    return LoopParameters(f_ref=F_REF, ratio=RATIO, ip_up=pumps["ip_up"], ip_dn=pumps["ip_dn"],
                          ii_up=pumps["ii_up"], ii_dn=pumps["ii_dn"], pulse=pulse, r=blocks["passive"]["r"],
                          c1=blocks["passive"]["c1"], c2=blocks["passive"]["c2"], rport=port[0], cport=port[1],
                          tuning=tuning, skew=skew, leak_vc=leak_vc, leak_vi=leak_vi,
                          vpre=blocks["vpre"], rpreset_vc=blocks["passive"]["rpreset_vc"],
                          rpreset_vi=blocks["passive"]["rpreset_vi"], **extra)


def print_blocks(blocks, parameters):
    print(f"# loop blocks: pump gains from the charge per cycle at 0 and +-{PUMP_ERROR * 1e12:.0f} ps, vc held; "
          "pulse from refbuf, fb divider, pfd and cp; filter by AC")
    for vc in PUMP_VCS:
        values = blocks["currents"][vc]
        tag = f"{vc:.1f}".replace(".", "p")
        for name in ("ip_up", "ip_dn", "ii_up", "ii_dn"):
            print(f"model_{name}_ua_{tag} = {values[name] * 1e6:.2f}")
        print(f"model_charge_vc_fc_{tag} = {values['q_vc'] * 1e15:.2f}")
    widths = blocks["widths"]
    print(f"model_up_width_ps = {widths['up_width'] * 1e12:.1f}")
    print(f"model_dn_width_ps = {widths['dn_width'] * 1e12:.1f}")
    print(f"model_pulse_ps = {parameters.pulse * 1e12:.1f}")
    print(f"model_skew_ps = {parameters.skew * 1e12:.1f}")
    print(f"model_leak_vc_ua = {parameters.leak_vc * 1e6:.3f}")
    print(f"model_r_kohm = {parameters.r / 1e3:.3f}")
    print(f"model_c1_pf = {parameters.c1 * 1e12:.2f}")
    print(f"model_c2_pf = {parameters.c2 * 1e12:.3f}")
    print(f"model_vpre = {parameters.vpre:.4f}")


def charge_parameters(table, passive, vpre, tuning, port):
    """The model of a settling run: pumps, PFD and extra charge from the run's charge table, filter by AC."""
    gains, pulse, skew, (errors, extra_vc, extra_vi) = loop_fit.charge_curve(table)
    return LoopParameters(f_ref=F_REF, ratio=RATIO, **gains, pulse=pulse, r=passive["r"], c1=passive["c1"],
                          c2=passive["c2"], rport=port[0], cport=port[1], tuning=tuning, skew=skew,
                          vpre=vpre, rpreset_vc=passive["rpreset_vc"], rpreset_vi=passive["rpreset_vi"],
                          charge_errors=tuple(errors), charge_vc=tuple(extra_vc), charge_vi=tuple(extra_vi))


def print_table(table):
    print(f"# charge table at vc {table['vc']:.4f} V: net charge per cycle against the phase error, each "
          "error held for several cycles on the settling runs' deck")
    for error, into_vc, into_vi in zip(table["errors"], table["q_vc"], table["q_vi"]):
        print(f"# {error * 1e12:8.2f} ps {into_vc * 1e15:8.2f} fC into vc {into_vi * 1e15:7.3f} fC into vi")


def print_charges(name, table, parameters):
    for key in ("ip_up", "ip_dn", "ii_up", "ii_dn"):
        print(f"{name}_model_{key}_ua = {getattr(parameters, key) * 1e6:.2f}")
    print(f"{name}_model_pulse_ps = {parameters.pulse * 1e12:.1f}")
    print(f"{name}_model_skew_ps = {parameters.skew * 1e12:.1f}")
    into_vc, into_vi = parameters.extra_charge(0.0)
    print(f"{name}_model_extra_vc_fc = {into_vc * 1e15:.2f}")
    print(f"{name}_model_extra_vi_fc = {into_vi * 1e15:.3f}")
    print(f"{name}_charge_zero_ps = {loop_fit.zero_charge_error(table) * 1e12:.2f}")


def band_tuning(band, fit):
    """A table holding one band, the bench aid's quadratic law."""
    volts = np.array(TUNING_GRID)
    hertz = np.full((BANDS, volts.size), np.nan)
    hertz[band] = fit["f0"] + fit["kv"] * (volts - V_START) + fit["kv2"] * (volts - V_START) ** 2
    return Tuning(volts, hertz)


def agreement(bench, passive, vpre, band, fit, table, runs):
    """The model against each settling run from that run's start, over its whole response.

    runs: {name: (start V, errors s, reference drift s)}. The model takes its pumps from the charge
    table and starts with vc and vi at the run's start and the run's first error, with its ref edges
    moved as the run's own. Returns the largest share over the runs and writes each comparison for the
    plots.
    """
    print_table(table)
    parameters = charge_parameters(table, passive, vpre, band_tuning(band, fit), (fit["rport"], fit["cport"]))
    shares = {}
    for name, (start, errors, reference) in runs.items():
        parameters.save(bench.folder / f"loop_parameters_{name}.json")
        print_charges(name, table, parameters)
        model = loop_fit.model_errors(parameters, band, start, start, errors[0], errors.size, reference)
        shares[name] = loop_fit.response_share(model, errors)
        table_out = np.column_stack([np.arange(errors.size), errors * 1e12, model * 1e12, reference * 1e12])
        np.savetxt(bench.folder / f"model_{name}.csv", table_out, fmt="%.4f", delimiter=",",
                   header=f"cycle,{name}_ps,model_ps,reference_ps", comments="")
        print(f"# model against the {name} run from vc {start:.4f} V and its first error, {errors.size} "
              f"reference cycles ({errors.size * T_REF * 1e9:.0f} ns)")
        print(f"{name}_model_error_pct = {shares[name] * 100:.1f}")
        print(f"{name}_model_largest_ps = {np.max(np.abs(errors)) * 1e12:.1f}")
        print(f"{name}_model_last_ps = {model[-1] * 1e12:.2f}")
        print(f"{name}_reference_drift_ps = {reference[-1] * 1e12:.2f}")
    return max(shares.values())
