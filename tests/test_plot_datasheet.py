import numpy as np
import pytest

from tools import plot_datasheet
from tools.plot_datasheet import RunError


def write_wrdata(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" " + "  ".join(names)]
    lines += [" " + "  ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# READING WRDATA

def test_columns_are_taken_by_name(tmp_path):
    path = write_wrdata(tmp_path / "pm.dat", ["frequency", "gain_db", "phase_deg"],
                        [[10, 43.5, -0.2], [100, 43.4, -2.0], [1000, 40.1, -20.0]])
    loop = plot_datasheet.read_wrdata(path, ["phase_deg", "frequency"])
    assert list(loop) == ["phase_deg", "frequency"]
    np.testing.assert_array_equal(loop["frequency"], [10, 100, 1000])
    np.testing.assert_array_equal(loop["phase_deg"], [-0.2, -2.0, -20.0])


def test_negative_values_keep_their_sign(tmp_path):
    path = write_wrdata(tmp_path / "buferr_sweep.dat", ["v-sweep", "v(in)", "err"],
                        [[0.05, 0.05, 2.27], [0.3, 0.3, -1.1], [0.6, 0.6, -2.2]])
    sweep = plot_datasheet.read_wrdata(path, ["v(in)", "err"])
    np.testing.assert_array_equal(sweep["err"], [2.27, -1.1, -2.2])


def test_missing_file_fails(tmp_path):
    with pytest.raises(RunError, match="missing"):
        plot_datasheet.read_wrdata(tmp_path / "wake.dat", ["time"])


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two rows"),
    (" time  v(en)\n 0.0  0.0\n", "fewer than two rows"),
    (" time  v(en)\n 0.0  0.0\n 1e-9  0.1\n", "no column v\\(out\\)"),
    (" time  v(en)  v(out)\n 0.0  0.0  0.0\n 1e-9  0.1\n", "ragged"),
    (" time  v(en)  v(out)\n 0.0  0.0  0.0\n 1e-9  0.1  abc\n", "garbled"),
    (" time  v(en)  v(out)\n 0.0  0.0  0.0\n 1e-9  0.1  nan\n", "not finite"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "wake.dat"
    path.write_text(text)
    with pytest.raises(RunError, match=message):
        plot_datasheet.read_wrdata(path, ["time", "v(out)"])


# FINDING RUNS

def make_runs(root, bench, names):
    for name in names:
        (root / "spec" / bench / name).mkdir(parents=True)


def test_run_is_found_by_corner_and_condition(tmp_path):
    make_runs(tmp_path, "pm", ["tt_cload_5p_vin_0.3", "tt_cload_50p_vin_0.3", "fs_hot_cload_5p_vin_0.3"])
    found = plot_datasheet.run_folder(tmp_path, "pm", "tt", cload="5p", vin=0.3)
    assert found.name == "tt_cload_5p_vin_0.3"
    found = plot_datasheet.run_folder(tmp_path, "pm", "tt", cload="50p", vin=0.3)
    assert found.name == "tt_cload_50p_vin_0.3"


def test_integer_condition_matches_the_printed_float(tmp_path):
    make_runs(tmp_path, "exc_sweep", ["sf_cold_high_range_1.0", "sf_cold_high_range_0.0"])
    assert plot_datasheet.run_folder(tmp_path, "exc_sweep", "sf_cold", high_range=0).name == "sf_cold_high_range_0.0"
    assert plot_datasheet.run_folder(tmp_path, "exc_sweep", "sf_cold", high_range=1).name == "sf_cold_high_range_1.0"


@pytest.mark.parametrize("names, corner, conditions", [
    ([], "tt", {}),
    (["fs_hot_high_range_0.0"], "tt", {"high_range": 0}),
    (["tt_high_range_1.0"], "tt", {"high_range": 0}),
    (["tt_high_range_0.0_rsensor_60k", "tt_high_range_0.0_rsensor_5k"], "tt", {"high_range": 0}),
])
def test_no_run_or_two_runs_fail(tmp_path, names, corner, conditions):
    (tmp_path / "spec" / "wake").mkdir(parents=True)
    make_runs(tmp_path, "wake", names)
    with pytest.raises(RunError, match="expected one run"):
        plot_datasheet.run_folder(tmp_path, "wake", corner, **conditions)


def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(RunError, match="no runs of noise"):
        plot_datasheet.run_folder(tmp_path, "noise", "tt")


# WHOLE SCRIPT

def make_all_runs(root):
    time = np.linspace(0, 32e-6, 50)
    for folder in ("wake_10u", "wake_100u"):
        for corner in ("tt", "fs_hot"):
            write_wrdata(root / folder / "spec" / "wake" / corner / "wake.dat",
                         ["time", "v(en)", "v(sense)", "v(out)"],
                         np.column_stack([time, time > 2e-6, 0.6 * (time > 3e-6), 0.6 * (time > 4e-6)]))
    inputs = np.linspace(0.05, 0.6, 12)
    for corner in plot_datasheet.CORNERS:
        write_wrdata(root / "buferr_sweep" / "spec" / "buferr_sweep" / corner / "buferr_sweep.dat",
                     ["v-sweep", "v(in)", "err"], np.column_stack([inputs, inputs, 2 - 8 * inputs]))
    frequency = np.logspace(1, 9, 30)
    for cload in ("5p", "20p", "50p"):
        write_wrdata(root / "pm" / "spec" / "pm" / f"tt_cload_{cload}_vin_0.3" / "pm.dat",
                     ["frequency", "gain_db", "phase_deg"],
                     np.column_stack([frequency, 44 - 20 * np.log10(frequency / 10), -90 + 0 * frequency]))
    sense = np.linspace(0, 1.6, 20)
    for corner in plot_datasheet.COMPLIANCE_CORNERS:
        for high_range, current in ((0, 10), (1, 100)):
            write_wrdata(root / "exc_sweep" / "spec" / "exc_sweep" / f"{corner}_high_range_{high_range}.0" / "exc_sweep.dat",
                         ["v-sweep", "v(sense)", "exc_ua"], np.column_stack([sense, sense, current + 0 * sense]))
    write_wrdata(root / "noise" / "spec" / "noise" / "tt_high_range_0.0_rsensor_60k" / "noise.dat",
                 ["frequency", "onoise_spectrum"], np.column_stack([frequency, 1e-6 + 0 * frequency]))


PNGS = ["wake_10u_60k.png", "wake_100u_6k.png", "buffer_error.png", "loop_gain.png",
        "excitation_compliance.png", "output_noise.png"]


def test_every_plot_is_written(tmp_path):
    make_all_runs(tmp_path / "runs")
    (tmp_path / "plots").mkdir()
    plot_datasheet.main([str(tmp_path / "runs"), str(tmp_path / "plots"), "--commit", "0000000"])
    for name in PNGS:
        png = tmp_path / "plots" / name
        assert png.stat().st_size > 1000
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("missing", [
    "wake_100u/spec/wake/fs_hot/wake.dat",
    "buferr_sweep/spec/buferr_sweep/sf_cold/buferr_sweep.dat",
    "pm/spec/pm/tt_cload_50p_vin_0.3/pm.dat",
    "exc_sweep/spec/exc_sweep/ss_cold_high_range_1.0/exc_sweep.dat",
    "noise/spec/noise/tt_high_range_0.0_rsensor_60k/noise.dat",
])
def test_a_missing_data_file_fails_the_script(tmp_path, missing):
    make_all_runs(tmp_path / "runs")
    (tmp_path / "runs" / missing).unlink()
    (tmp_path / "plots").mkdir()
    with pytest.raises(RunError):
        plot_datasheet.main([str(tmp_path / "runs"), str(tmp_path / "plots"), "--commit", "0000000"])
