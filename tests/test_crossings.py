import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import crossings  # noqa: E402


def test_figures_from_the_summary_line_and_the_bench_log(tmp_path):
    text = ("tuning ss_1v14_m40c: f_low_ghz=0.2866, f_high_ghz=1.3662, overlap_min_pct=8.74 and 30 more\n"
            "row range_low, met on the schematic: 0.2866 GHz (at most 0.75) at ss_1v14_m40c\n")
    log = tmp_path / "spec/tuning/ss_1v14_m40c/command.log"
    log.parent.mkdir(parents=True)
    log.write_text("f_low_ghz = 0.2866\nf_high_r3_ghz = 1.3662\nrange = 2\nnot a figure = x\n")
    figures = crossings.figures_of(text, tmp_path)
    assert figures == {"f_low_ghz": "0.2866", "f_high_ghz": "1.3662", "overlap_min_pct": "8.74",
                       "f_high_r3_ghz": "1.3662", "range": "2"}


def test_a_run_without_figures_gives_none(tmp_path):
    assert crossings.figures_of("tuning ss_1v14_m40c: the command of bench tuning exited with 1\n", tmp_path) == {}
    log = tmp_path / "spec/tuning/x/command.log"
    log.parent.mkdir(parents=True)
    log.write_text("tuning failed: edges do not span the window\n")
    assert crossings.figures_of("", tmp_path) == {}
