import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import run_times  # noqa: E402


def test_folder_of_a_command_bench_comes_from_its_environment():
    assert run_times.run_folder({"SIGNOFF_DIR": "/b/spec/decide/tt"}, ["python3", "benches/decide.py"]) == "/b/spec/decide/tt"


def test_folder_of_a_deck_comes_from_the_ngspice_command_line():
    assert run_times.run_folder({}, ["/usr/bin/ngspice", "-b", "/b/spec/kickback/ff_hot/run.sp"]) == "/b/spec/kickback/ff_hot"


def test_other_processes_have_no_folder():
    assert run_times.run_folder({}, ["ngspice", "-b"]) is None
    assert run_times.run_folder({"HOME": "/root"}, ["python3", "x.py"]) is None


def test_cpu_is_user_plus_system_even_with_spaces_in_the_name():
    ticks = run_times.TICKS
    fields = ["S"] + ["0"] * 10 + [str(3 * ticks), str(ticks)] + ["0"] * 30
    stat = "1234 (python3 a b) " + " ".join(fields)
    assert run_times.cpu_seconds(stat) == pytest.approx(4.0)


def test_a_short_stat_line_fails():
    with pytest.raises(run_times.TimesError):
        run_times.cpu_seconds("1234 (ngspice) S 1 2")


def rows(*samples):
    return [dict(zip(["folder", "pid", "seconds", "cpu"], sample)) for sample in samples]


def test_runs_sum_processes_and_time_the_first_to_last_sample():
    per_run = run_times.runs(rows(
        ("/s/decide/tt", "10", "5.0", "0.1"),
        ("/s/decide/tt", "11", "5.0", "1.0"),
        ("/s/decide/tt", "11", "65.0", "59.0"),
        ("/s/decide/tt", "10", "65.0", "0.2"),
    ))
    wall, cpu = per_run["/s/decide/tt"]
    assert wall == pytest.approx(60.0)
    assert cpu == pytest.approx(59.2)


@pytest.mark.parametrize("order", [1, -1])
def test_bench_keeps_the_largest_run_in_either_order(order):
    per_run = dict(list({"/s/trim/tt_sample_1": (30.0, 29.0), "/s/trim/tt_sample_2": (50.0, 48.0)}.items())[::order])
    count, wall, total, most = run_times.by_bench(per_run)["trim"]
    assert (count, wall, total, most) == (2, 50.0, 77.0, 48.0)


@pytest.mark.parametrize("text", [
    "folder,pid,seconds,cpu\n/s/decide/tt,10,five,0.1\n",  # garbled number
    "a,b\n1,2\n",  # a log of another kind
    "folder,pid,seconds,cpu\n",  # no run sampled
    "",  # empty file
])
def test_a_bad_log_fails(tmp_path, text):
    log = tmp_path / "times.csv"
    log.write_text(text)
    with pytest.raises(run_times.TimesError):
        run_times.table(log)


def test_table_has_one_row_a_bench(tmp_path):
    log = tmp_path / "times.csv"
    log.write_text("folder,pid,seconds,cpu\n/s/kickback/tt,7,1.0,0.0\n/s/kickback/tt,7,16.0,14.5\n")
    assert run_times.table(log).splitlines()[-1] == "| kickback | 1 | 15 | 14 | 14 |"
