import pytest

from purcal import sweep
from purcal.filter_split import BenchError


def sweep_text(spread_lines):
    lines = ["calibrated_code 42"]
    lines += [f"fsel {fsel} 2.8e5 2.81e5 {0.1 * (fsel % 5) - 0.2:.4f}" for fsel in range(64)]
    lines += [f"lp_fsel {fsel} 2.8e5 2.82e5 {0.05 * fsel - 0.3:.4f}" for fsel in range(17)]
    lines += ["uncalibrated 42 0.92491"] + spread_lines + ["sweep done"]
    return "\n".join(lines) + "\n"


SPREAD = [
    "spread 0.600000 127 1 154.1253 -26.6253 -27.1253 12.51739 12.76792",
    "spread 0.985386 45 0 45.3638 0.1362 -0.3638 0.60718 0.93618",
    "spread 1.052052 34 0 34.5379 -0.0379 -0.5379 0.78209 1.13468",
    "spread 1.216743 12 0 12.6089 -0.1089 -0.6089 0.94668 1.35609",
    "spread 1.438478 0 1 -7.9661 8.4661 7.9661 -6.62812 -6.21406",
]


def test_summary_leaves_out_railed_steps():
    figures = sweep.summary(sweep.read_sweep(sweep_text(SPREAD)))
    assert figures["code"] == 42
    assert figures["range"] == (0.985386, 1.216743)
    assert figures["steps"] == 3
    assert figures["rounding_lsb"] == (-0.1089, 0.1362)
    assert figures["truncation_lsb"] == (-0.6089, -0.3638)
    assert figures["calibrated"] == (0.60718, 0.94668)
    assert figures["fsel_error"] == pytest.approx((-0.2, 0.2))
    assert figures["lp_fsel_error"] == pytest.approx((-0.3, 0.5))
    assert figures["uncalibrated"] == 0.92491


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("calibrated_code 42\n", ""), "no calibrated_code"),
    (lambda text: text.replace("\nfsel 17 ", "\nfsel 71 "), "not codes 0 to 63"),
    (lambda text: text.replace("lp_fsel 16 ", "lp_fsel 17 "), "lp_fsel lines are not codes 0 to 16"),
    (lambda text: text.replace("lp_fsel 3 2.8e5 2.82e5 -0.1500", "lp_fsel 3 2.8e5 2.82e5"), "wrong number"),
    (lambda text: text.replace("spread 0.985386 45 0 45.3638", "spread 0.985386 45 0 x"), "line"),
    (lambda text: text.replace("uncalibrated 42 0.92491", "uncalibrated 42"), "wrong number"),
])
def test_garbled_sweep_fails(change, message):
    with pytest.raises(BenchError, match=message):
        sweep.read_sweep(change(sweep_text(SPREAD)))


def test_sweep_with_every_step_railed_fails():
    with pytest.raises(BenchError, match="inside the code range"):
        sweep.read_sweep(sweep_text([SPREAD[0], SPREAD[-1]]))


def test_bench_figures_read_from_the_sim_log():
    log = ("model ss_cold: code=16, transistor_code=15, fc_diff_pct=-0.43969, fc_err_pct=-0.37283, "
           "lp_fc_diff_pct=0.2115\n"
           "row model_fc, met\n")
    figures = sweep.bench_figures(log, "ss_cold", "log")
    assert figures["code"] == 16 and figures["transistor_code"] == 15
    assert figures["fc_diff_pct"] == -0.43969 and figures["lp_fc_diff_pct"] == 0.2115
    with pytest.raises(BenchError, match="no line"):
        sweep.bench_figures(log, "tt", "log")
    with pytest.raises(BenchError, match="not name=number"):
        sweep.bench_figures(log.replace("=16", "=x"), "ss_cold", "log")


def test_bench_figures_without_the_low_power_comparison_fail():
    log = "model tt: code=43, transistor_code=43, fc_diff_pct=0.14, fc_err_pct=0.80\n"
    with pytest.raises(BenchError, match="no lp_fc_diff_pct"):
        sweep.bench_figures(log, "tt", "log")
