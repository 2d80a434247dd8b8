# ------------------------------------------------------------------------------
# test_plot_timing.py  frame window and cycle numbers of the timing plot
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import plot_timing
from plot_timing import TimingError

NAMES = ["time"] + list(plot_timing.COLUMNS.values())


def square(time_ns, period, high, delay=0.0):
    return np.where(((time_ns - delay) % period) < high, 1.2, 0.0)


def write_waves(path, drop=None, garble=False):
    """Clock of 31.25 ns and DVALID pulses at 93.75 and 593.75 ns."""
    time_ns = np.arange(0, 700, 0.5)
    waves = {name: np.zeros_like(time_ns) for name in plot_timing.COLUMNS}
    waves["CLK"] = square(time_ns, 31.25, 15.625)
    waves["DVALID"] = np.where(((time_ns >= 93.75) & (time_ns < 125))
                               | ((time_ns >= 593.75) & (time_ns < 625)), 1.2, 0.0)
    names = [name for name in NAMES if name != drop]
    lines = [" ".join(names)]
    for index, time in enumerate(time_ns):
        fields = [f"{time * 1e-9:.6e}"]
        fields += [f"{waves[signal][index]:.4f}" for signal, column in plot_timing.COLUMNS.items()
                   if column != drop]
        lines.append(" ".join(fields))
    if garble:
        lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def test_frame_window_and_cycle_numbers(tmp_path):
    write_waves(tmp_path / "timing.txt")
    time_ns, waves = plot_timing.read_waveforms(tmp_path / "timing.txt")
    start, end = plot_timing.frame_window(time_ns, waves, 2, 0.6)
    assert start == pytest.approx(93.75, abs=0.5)
    assert end == pytest.approx(593.75, abs=0.5)
    labels = plot_timing.cycle_labels(time_ns, waves, start, end, 0.6)
    assert [number for _, number in labels] == [15] + list(range(16))
    assert labels[1][0] - labels[0][0] == pytest.approx(31.25, abs=0.5)


def test_rising_edges_not_falling():
    time_ns = np.arange(0, 100, 1.0)
    wave = np.where((time_ns >= 20) & (time_ns < 60), 1.2, 0.0)
    assert plot_timing.rising_edges(time_ns, wave, 0.6) == pytest.approx([19.5])


def test_too_few_frames_fail(tmp_path):
    write_waves(tmp_path / "timing.txt")
    time_ns, waves = plot_timing.read_waveforms(tmp_path / "timing.txt")
    with pytest.raises(TimingError, match="DVALID"):
        plot_timing.frame_window(time_ns, waves, 3, 0.6)


def test_missing_vector_fails(tmp_path):
    write_waves(tmp_path / "timing.txt", drop="v(xcore.smpd)")
    with pytest.raises(TimingError, match="smpd"):
        plot_timing.read_waveforms(tmp_path / "timing.txt")


def test_garbled_number_fails(tmp_path):
    write_waves(tmp_path / "timing.txt", garble=True)
    with pytest.raises(TimingError, match="garbled"):
        plot_timing.read_waveforms(tmp_path / "timing.txt")


def test_missing_file_fails(tmp_path):
    assert plot_timing.main([str(tmp_path / "timing.txt"), str(tmp_path / "out.png")]) == 1
