# ==============================================================================
# test_plots.py   datasheet curve readers
# ==============================================================================

import numpy as np
import pytest

from miktune.plots import band_curves, q_sweep, snr_curve, tuning_curve
from miktune.waveform import MeasureError


def test_q_sweep_splits_damp_levels(tmp_path):
    sweeps = q_sweep("tests/cases/plots_qsweep.log")
    codes, conductance, loaded = sweeps[0]
    assert list(codes) == [0, 96]
    assert conductance[1] == pytest.approx(-0.034)
    assert sweeps[1][2][1] == pytest.approx(66.4)


def test_tuning_curve_sorts_codes_both_orders(tmp_path):
    for order in (range(256), reversed(range(256))):
        log = tmp_path / "tank.log"
        log.write_text("".join(f"code {k} centre {4 + k / 1000} GHz q 100 loaded Q 80\n" for k in order))
        codes, centres = tuning_curve(log)
        assert codes[0] == 0 and codes[-1] == 255
        assert centres[255] - centres[0] == pytest.approx(0.255)


def test_tuning_curve_needs_every_code(tmp_path):
    log = tmp_path / "tank.log"
    log.write_text("".join(f"code {k} centre 4.5 GHz q 100 loaded Q 80\n" for k in range(255)))
    with pytest.raises(MeasureError):
        tuning_curve(log)


def test_band_curves_pair_s11_with_noise(tmp_path):
    rows = [(4.1e9 + 1e8 * k, centre, -12.0 - k) for centre in (4.1, 4.9) for k in range(9)]
    np.savetxt(tmp_path / "band.dat", rows)
    (tmp_path / "run.log").write_text("band tank 4.1 GHz nf 4.3 dB\nband tank 4.9 GHz nf 4.4 dB\n")
    curves, centre, noise = band_curves(tmp_path / "band.dat", tmp_path / "run.log")
    assert sorted(curves) == [4.1, 4.9]
    assert curves[4.9][1][-1] == pytest.approx(-20.0)
    assert list(noise) == [4.3, 4.4]


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        q_sweep(tmp_path / "absent.log")
    (tmp_path / "band.dat").write_text("4.1e9 not numbers\n")
    with pytest.raises(MeasureError):
        band_curves(tmp_path / "band.dat", tmp_path / "absent.log")


def test_snr_curve_reads_model_levels_in_order(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("level  -30.0 dBm   pulses  202 of 202   rate error  0.000 %   pulse   550.000 mV   SNR  40.00 dB\n"
                   "level  -70.0 dBm   pulses  202 of 202   rate error  0.000 %   pulse    17.800 mV   SNR  21.55 dB\n"
                   "level  -60.0 dBm   pulses  201 of 202   rate error  0.495 %   pulse   150.000 mV   SNR  30.10 dB\n")
    level, amplitude, snr = snr_curve(log)
    assert list(level) == [-70.0, -60.0, -30.0]
    assert list(snr) == [21.55, 30.10, 40.00]
    assert amplitude[0] == pytest.approx(17.8)
