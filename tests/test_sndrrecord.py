import math

import numpy as np
import pytest

from modulator import model, sndrrecord
from modulator.dcbench import PERIOD
from modulator.measure import MeasurementError

VDD = 1.8
STEP = 1e-9


def test_tone_is_coherent_near_200_khz_with_its_harmonics_in_band():
    assert model.coherent(sndrrecord.SIGNAL_BIN, sndrrecord.POINTS)
    assert abs(sndrrecord.FREQUENCY_HZ - 200e3) < 10e3
    assert 3 * sndrrecord.SIGNAL_BIN <= sndrrecord.BAND_BINS


def test_stimulus_runs_the_start_and_the_whole_record():
    text = sndrrecord.stimulus_text(45)
    assert "phase=45" in text
    stop = float(text.split("stop_time=")[1])
    assert stop >= (sndrrecord.START + sndrrecord.POINTS) * PERIOD


def test_ideal_loop_reads_inside_the_model_spread():
    figures = sndrrecord.model_figures(model.nominal_blocks())
    spread = figures["spread_db"]
    assert spread["least"] <= figures["spread_db"]["median"] <= spread["greatest"]
    assert 50 < figures["sndr_db"] < 70


def test_a_clipped_record_shows_its_harmonic():
    phases = 2 * np.pi * sndrrecord.SIGNAL_BIN * np.arange(sndrrecord.POINTS) / sndrrecord.POINTS
    clipped = np.clip(np.round(2.5 * np.sin(phases)), -2, 2)
    harmonics = sndrrecord.harmonics_dbc(clipped)
    assert harmonics[3] > -30


def write_run(folder, cycles, log="ngspice done\n"):
    """A record run's log and waveforms of the given length, every code at mid-scale."""
    (folder / "record.log").write_text(log)
    time = np.arange(0, cycles * PERIOD, STEP)
    names = ["time"] + [f"v({node})" for node in sndrrecord.CODE_NODES + sndrrecord.STATE_NODES]
    columns = [time] + [np.where(np.arange(4)[index] < 2, VDD, 0.0) * np.ones_like(time)
                        for index in range(4)] + [np.full_like(time, 0.8)] * 6
    lines = [" ".join(names)] + [" ".join(f"{value:.6g}" for value in row) for row in zip(*columns)]
    (folder / "record_waves.txt").write_text("\n".join(lines) + "\n")


def test_record_of_mid_codes_reads_no_signal(tmp_path):
    write_run(tmp_path, sndrrecord.START + sndrrecord.POINTS + 1)
    with pytest.raises(ValueError):
        sndrrecord.transistor_figures(tmp_path, model.nominal_blocks(), 0.0)


def test_short_record_fails(tmp_path):
    write_run(tmp_path, 100)
    with pytest.raises(MeasurementError, match="the record needs"):
        sndrrecord.transistor_figures(tmp_path, model.nominal_blocks(), 0.0)


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "record.log").write_text("ngspice done\n")
    with pytest.raises(MeasurementError):
        sndrrecord.transistor_figures(tmp_path, model.nominal_blocks(), 0.0)


def test_failed_run_fails(tmp_path):
    write_run(tmp_path, sndrrecord.START + sndrrecord.POINTS + 1,
              log="Error: timestep too small\n")
    with pytest.raises(MeasurementError):
        sndrrecord.transistor_figures(tmp_path, model.nominal_blocks(), 0.0)


def test_missing_model_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="lacks"):
        sndrrecord.corner_inputs(tmp_path, "tt")


def test_model_phase_is_the_sine_at_the_first_record_sample():
    assert math.isclose(sndrrecord.model_phase(0.0),
                        2 * math.pi * sndrrecord.SIGNAL_BIN * sndrrecord.START / sndrrecord.POINTS)


def test_replay_gives_back_the_model_loop_and_sees_a_wrong_one():
    figures = model.nominal_blocks()
    u0, u1 = model.tone(sndrrecord.LEVEL_DBFS, 0.3, sndrrecord.POINTS, sndrrecord.SIGNAL_BIN,
                        settle=sndrrecord.START)
    codes, y = model.simulate(figures, u0, u1)
    codes = codes - model.UNITS // 2
    phase = math.degrees(0.3) - 360 * sndrrecord.SIGNAL_BIN * sndrrecord.START / sndrrecord.POINTS
    same = sndrrecord.replayed(figures, phase, codes, y)
    assert same["replay_rms_mv"] < 1e-6
    assert math.isclose(same["replay_sndr_db"],
                        sndrrecord.sndr_db([sndrrecord.record_powers(codes[sndrrecord.START:])]),
                        abs_tol=1e-6)
    # a crossed resonator, which the run's own codes do not hold, reads far lower
    crossed = dict(figures, int1=dict(figures["int1"], resonator_gain=-0.013))
    replay = sndrrecord.replayed(crossed, phase, codes, y)
    assert replay["replay_sndr_db"] < same["replay_sndr_db"] - 5
    assert replay["replay_rms_mv"] > 1
