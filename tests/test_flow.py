from pathlib import Path

import pytest

from flow import run as flow

CASES = Path(__file__).parent / "cases"


# TIMING REPORT

def test_worst_slacks_keep_setup_and_hold_apart():
    setup, hold = flow.worst_slacks((CASES / "flow_sta_slow.log").read_text())
    assert setup == pytest.approx(7.0979)
    assert hold == pytest.approx(-0.0512)


def test_worst_slacks_in_either_order():
    assert flow.worst_slacks("worst slack min 0.25\nworst slack max 3.5\n") == (3.5, 0.25)
    assert flow.worst_slacks("worst slack max 0.25\nworst slack min 3.5\n") == (0.25, 3.5)


@pytest.mark.parametrize("text", [
    "worst slack max 7.1\n",
    "worst slack max 7.1\nworst slack min INF_x\n",
    "worst slack max 7.1\nworst slack max 6.0\nworst slack min 0.1\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 7.1\nworst slack min -inf\n",
    "",
])
def test_worst_slacks_refuse_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


# ROUTE METRICS

def test_route_violations_take_the_final_count():
    text = '{"detailedroute__route__drc_errors__iter:0": 1466, "detailedroute__route__drc_errors": 3}'
    assert flow.route_violations(text) == 3


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors__iter:0": 0}',
                                  '{"detailedroute__route__drc_errors": "0"}', '{"detailed'])
def test_route_violations_refuse_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


# DERATE

def test_derate_is_the_smaller_of_early_and_late():
    assert flow.derate_pct("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n") == \
        pytest.approx(5.0)
    assert flow.derate_pct("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0250\n") == \
        pytest.approx(2.5)
    assert flow.derate_pct("set_timing_derate -early 0.9750\nset_timing_derate -late 1.1000\n") == \
        pytest.approx(2.5)


def test_derate_turned_round_reads_negative():
    assert flow.derate_pct("set_timing_derate -early 1.05\nset_timing_derate -late 0.95\n") == \
        pytest.approx(-5.0)


@pytest.mark.parametrize("text", ["set_timing_derate -late 1.05\n", "create_clock -period 16\n",
                                  "set_timing_derate -early 0.95\nset_timing_derate -late 1,05\n"])
def test_derate_refuses_a_missing_side(text):
    with pytest.raises(flow.FlowError):
        flow.derate_pct(text)


# DRC DATABASE

def test_drc_errors_count_every_item():
    assert flow.drc_errors((CASES / "flow_drc_two.lyrdb").read_text()) == 2
    assert flow.drc_errors((CASES / "flow_drc_clean.lyrdb").read_text()) == 0


@pytest.mark.parametrize("name", ["flow_drc_no_rules.lyrdb", "flow_drc_garbled.lyrdb"])
def test_drc_errors_refuse_a_deck_that_ran_nothing(name):
    with pytest.raises(flow.FlowError):
        flow.drc_errors((CASES / name).read_text())


def test_drc_verdict_follows_the_database():
    assert flow.drc_verdict(0, "Total DRC Run time: 300 seconds", 0) == 0
    assert flow.drc_verdict(1, "Violated rules are : {'M1.b'}", 3) == 3


@pytest.mark.parametrize("code, log, errors", [
    (0, "antenna generated an exception: boom", 0),
    (1, "", 0),
    (0, "", 2),
    (2, "", 0),
])
def test_drc_verdict_refuses_a_partial_or_disagreeing_run(code, log, errors):
    with pytest.raises(flow.FlowError):
        flow.drc_verdict(code, log, errors)


# POWER REPORT

def test_total_power_in_milliwatts():
    assert flow.total_power_mw((CASES / "flow_power_typ.log").read_text()) == pytest.approx(4.72)


@pytest.mark.parametrize("text", ["Sequential 1e-3 1e-4 1e-7 1e-3\n", "Total  3.37e-03 1.35e-03 9.33e-07 x.yz\n"])
def test_total_power_refuses_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.total_power_mw(text)


# STEP TIMES

def test_elapsed_reads_wall_and_cpu():
    line = "Elapsed time: 1:17.78[h:]min:sec. CPU time: user 76.75 sys 0.60 (99%). Peak memory: 253484KB.\n"
    assert flow.elapsed("[INFO] done\n" + line) == pytest.approx((77.78, 77.35))
    line = "Elapsed time: 1:02:03[h:]min:sec. CPU time: user 7000.5 sys 20 (190%). Peak memory: 1KB.\n"
    assert flow.elapsed(line) == pytest.approx((3723.0, 7020.5))


@pytest.mark.parametrize("text", [
    "",
    "Elapsed time: 0:05.84[h:]min:sec. CPU time: user x sys 0.22 (97%).\n",
    "Elapsed time: 0:05.84[h:]min:sec. CPU time: user 5.4 sys 0.2 (97%).\n" * 2,
])
def test_elapsed_refuses_missing_garbled_or_doubled(text):
    with pytest.raises(flow.FlowError):
        flow.elapsed(text)


def step_log(seconds, cpu):
    return f"Elapsed time: 0:{seconds:05.2f}[h:]min:sec. CPU time: user {cpu} sys 0 (99%). Peak memory: 1KB.\n"


def every_step():
    return {"1_2_yosys.log": step_log(5, 5), "1_synth.log": step_log(1, 1), "2_1_floorplan.log": step_log(3, 3),
            "3_3_place_gp.log": step_log(9, 12), "4_1_cts.log": step_log(9, 9), "5_1_grt.log": step_log(40, 77),
            "5_2_route.log": step_log(50, 95), "5_3_fillcell.log": step_log(1, 1),
            "6_1_merge.log": step_log(8, 8), "6_report.log": step_log(20, 20)}


def test_step_times_sum_the_logs_of_each_step():
    times = flow.step_times(every_step())
    assert list(times) == [name for name, _ in flow.STEPS]
    assert times["synthesis"] == pytest.approx((6, 6))
    assert times["detailed route"] == pytest.approx((50, 95))
    assert times["finish"] == pytest.approx((28, 28))


def test_step_times_refuse_a_missing_step_or_a_stray_log():
    logs = every_step()
    del logs["5_2_route.log"]
    with pytest.raises(flow.FlowError):
        flow.step_times(logs)
    with pytest.raises(flow.FlowError):
        flow.step_times({**every_step(), "drc.log": step_log(1, 1)})
    with pytest.raises(flow.FlowError):
        flow.step_times({**every_step(), "5_2_route.log": "[ERROR DRT-0001] stopped\n"})
