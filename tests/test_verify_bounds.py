from pathlib import Path

import pytest

from togglecurrent.config import read_limits
from togglecurrent import cli
from togglecurrent.flow import FlowError, arc_error, judge, judge_limits, read_cases, worst_records

ROOT = Path(__file__).resolve().parent.parent
LIMITS = read_limits(ROOT / "signoff" / "sg13g2_csm.limits.toml")
PERCENT = LIMITS["arc_error_pct"] / 100
FLOOR = LIMITS["arc_error_ps"] * 1e-12


def passes(model, spice):
    error, bound = arc_error(model, spice, LIMITS)
    return error <= bound


@pytest.mark.parametrize("sign", [1, -1])
def test_percentage_bound(sign):
    spice = 200e-12
    assert PERCENT * spice > FLOOR
    assert passes(spice + sign * 0.999 * PERCENT * spice, spice)
    assert not passes(spice + sign * 1.001 * PERCENT * spice, spice)


@pytest.mark.parametrize("sign", [1, -1])
def test_floor_bound(sign):
    spice = 20e-12
    assert PERCENT * spice < FLOOR
    assert passes(spice + sign * 0.999 * FLOOR, spice)
    assert not passes(spice + sign * 1.001 * FLOOR, spice)


def test_bound_values():
    assert arc_error(210e-12, 200e-12, LIMITS)[1] == pytest.approx(PERCENT * 200e-12, rel=1e-9, abs=0)
    assert arc_error(21e-12, 20e-12, LIMITS)[1] == pytest.approx(FLOOR, rel=1e-9, abs=0)
    assert arc_error(190e-12, 200e-12, LIMITS)[0] == pytest.approx(10e-12, rel=1e-9, abs=0)


def record(arc, error, bound, corner="typ_1p20V_25C", cell="sg13g2_nand2_2"):
    return {"corner": corner, "cell": cell, "arc": arc, "error_ps": error, "bound_ps": bound}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_record_wins_in_either_order(order):
    near = record("A", 3.0, 4.0)
    far = record("A", 3.5, 4.0)
    records = [near, far] if order == 0 else [far, near]
    assert worst_records(records)[("typ_1p20V_25C", "sg13g2_nand2_2", "A")] is far


@pytest.mark.parametrize("order", [0, 1])
def test_worst_record_is_judged_against_its_bound(order):
    large = record("A", 9.0, 12.0)
    close = record("A", 2.1, 2.0)
    records = [large, close] if order == 0 else [close, large]
    assert worst_records(records)[("typ_1p20V_25C", "sg13g2_nand2_2", "A")] is close


def test_arcs_and_corners_kept_apart():
    records = [record("A", 1.0, 2.0), record("B", 0.5, 2.0), record("A", 0.2, 2.0, corner="typ_0p80V_25C"),
               record("A", 0.1, 2.0, cell="sg13g2_inv_1")]
    worst = worst_records(records)
    assert len(worst) == 4
    assert worst[("typ_1p20V_25C", "sg13g2_nand2_2", "A")]["error_ps"] == 1.0
    assert worst[("typ_1p20V_25C", "sg13g2_nand2_2", "B")]["error_ps"] == 0.5
    assert worst[("typ_0p80V_25C", "sg13g2_nand2_2", "A")]["error_ps"] == 0.2
    assert worst[("typ_1p20V_25C", "sg13g2_inv_1", "A")]["error_ps"] == 0.1


def test_committed_cases_read():
    cases = read_cases(ROOT / "tests" / "cases" / "arc_points.toml")
    assert len(cases) >= 2
    assert cases[0] == pytest.approx((0.0412e-9, 0.0031e-12), rel=1e-9, abs=0)


def test_missing_cases_file(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        read_cases(tmp_path / "arc_points.toml")


@pytest.mark.parametrize("text", [
    "[[case]\nslew_ns = 0.04\n",
    "[[case]]\nslew_ns = 0.04\nload_pf = \n",
    "title = \"no cases\"\n",
    "[[case]]\nslew_ns = 0.04\n",
    "[[case]]\nslew_ns = \"fast\"\nload_pf = 0.003\n",
], ids=["broken-table", "empty-value", "no-case", "case-without-load", "text-slew"])
def test_garbled_cases_file(tmp_path, text):
    path = tmp_path / "arc_points.toml"
    path.write_text(text)
    with pytest.raises(FlowError):
        read_cases(path)


def judged(error, bound, listed=False):
    return dict(record("A", error, bound), **{"pass": error <= bound, "listed": listed})


def test_judgement_passes_arcs_within_bound():
    worst, failed = judge([judged(1.0, 2.0), judged(1.9, 2.0)])
    assert failed == []
    assert worst[("typ_1p20V_25C", "sg13g2_nand2_2", "A")]["error_ps"] == 1.9


@pytest.mark.parametrize("order", [0, 1])
def test_judgement_fails_an_unlisted_miss_in_either_order(order):
    records = [judged(1.0, 2.0), judged(2.1, 2.0)]
    worst, failed = judge(records if order == 0 else records[::-1])
    assert [r["error_ps"] for r in failed] == [2.1]


def test_judgement_keeps_a_listed_miss_out_of_the_failures():
    worst, failed = judge([judged(2.1, 2.0, listed=True)])
    assert failed == []
    assert not worst[("typ_1p20V_25C", "sg13g2_nand2_2", "A")]["pass"]


def test_judgement_of_nothing_fails():
    with pytest.raises(FlowError, match="no records"):
        judge([])


@pytest.fixture
def temporary_root(monkeypatch, config):
    # the command takes a lock on its build folder, so it runs on the session's temporary root and not on
    # the checkout's build, which a build may hold
    monkeypatch.setattr(cli.configuration, "load", lambda *args, **kwargs: config)


def summary(failed=0, failed_load_limits=0, unconditional_misses=(), state_misses=()):
    return {"failed": failed, "failed_load_limits": failed_load_limits,
            "unconditional_misses": list(unconditional_misses), "state_misses": list(state_misses)}


def test_verify_command_exits_one_on_a_miss(monkeypatch, temporary_root):
    monkeypatch.setattr(cli, "verify", lambda config, workers: summary(failed=1))
    assert cli.main(["verify"]) == 1
    monkeypatch.setattr(cli, "verify", lambda config, workers: summary(failed_load_limits=1))
    assert cli.main(["verify"]) == 1
    monkeypatch.setattr(cli, "verify", lambda config, workers: summary())
    assert cli.main(["verify"]) == 0


def test_verify_command_exits_one_on_an_unconditional_miss_alone(monkeypatch, capsys, temporary_root):
    miss = ("typ_1p20V_25C sg13g2_o21ai_1 pin B1: the unconditional cell_rise is not the largest over its states "
            "at 3 entries")
    monkeypatch.setattr(cli, "verify", lambda config, workers: summary(unconditional_misses=[miss]))
    assert cli.main(["verify"]) == 1
    assert "0 arcs miss the bound, 0 cells miss their load limit, 1 unconditional tables" in capsys.readouterr().err


def test_verify_command_exits_one_on_a_state_miss_alone(monkeypatch, capsys, temporary_root):
    miss = "typ_1p20V_25C sg13g2_a21oi_1 pin B1 has no when group for its planned states !A1&!A2, !A1&A2, A1&!A2"
    monkeypatch.setattr(cli, "verify", lambda config, workers: summary(state_misses=[miss]))
    assert cli.main(["verify"]) == 1
    assert "0 unconditional tables are not the largest over their states and 1 written cells or pins do not hold " \
           "their planned states" in capsys.readouterr().err


def test_verify_command_exits_zero_without_an_unconditional_miss(monkeypatch, capsys, temporary_root):
    monkeypatch.setattr(cli, "verify", lambda config, workers: summary(unconditional_misses=[]))
    assert cli.main(["verify"]) == 0
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("key", ["failed", "failed_load_limits", "unconditional_misses", "state_misses"])
@pytest.mark.parametrize("garble", ["missing", "none", "text"])
def test_verify_command_exits_one_on_a_summary_without_a_verdict(monkeypatch, key, garble, temporary_root):
    broken = summary()
    if garble == "missing":
        del broken[key]
    else:
        broken[key] = None if garble == "none" else "0"
    monkeypatch.setattr(cli, "verify", lambda config, workers: broken)
    assert cli.main(["verify"]) == 1


LIMIT = 2.5074


def limit_record(load, last, transition):
    return {"corner": "typ_0p80V_25C", "cell": "sg13g2_nand2_2", "max_capacitance": load, "last_load": last,
            "transition_ns": transition}


@pytest.mark.parametrize("transition, passes", [(LIMIT * 1.0001, False), (LIMIT, True), (LIMIT * 0.996, True),
                                                (LIMIT * 0.994, False)])
def test_load_limit_below_last_index(transition, passes):
    record = limit_record(0.25, 0.6, transition)
    assert (judge_limits([record], LIMIT, 0.5) == []) == passes


@pytest.mark.parametrize("transition, passes", [(LIMIT * 1.0001, False), (0.5, True)])
def test_load_limit_at_last_index(transition, passes):
    record = limit_record(0.6, 0.6, transition)
    assert (judge_limits([record], LIMIT, 0.5) == []) == passes


@pytest.mark.parametrize("text", [
    "[[case]]\nslew_ns = 0.0\nload_pf = 0.003\n",
    "[[case]]\nslew_ns = -0.04\nload_pf = 0.003\n",
    "[[case]]\nslew_ns = 0.04\nload_pf = -0.0005\n",
    "[[case]]\nslew_ns = nan\nload_pf = 0.003\n",
    "[[case]]\nslew_ns = 0.04\nload_pf = inf\n",
    "[[case]]\nslew_ns = true\nload_pf = 0.003\n",
], ids=["zero-slew", "negative-slew", "negative-load", "nan-slew", "infinite-load", "truth-slew"])
def test_cases_out_of_range_are_refused(tmp_path, text):
    path = tmp_path / "arc_points.toml"
    path.write_text(text)
    with pytest.raises(FlowError, match="case 1"):
        read_cases(path)


def test_smallest_case_is_read(tmp_path):
    path = tmp_path / "arc_points.toml"
    path.write_text("[[case]]\nslew_ns = 1e-6\nload_pf = 0.0\n")
    assert read_cases(path) == [(pytest.approx(1e-15, rel=1e-9, abs=0), 0.0)]


@pytest.mark.parametrize("workers", ["0", "-2"])
def test_workers_below_one_are_refused(workers, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--workers", workers, "pending"])
    assert stop.value.code == 2
    assert "at least one worker" in capsys.readouterr().err
