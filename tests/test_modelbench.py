# =============================================================================
# test_modelbench.py  relock timing, restart and bench wiring checks
# =============================================================================

import numpy as np
import pytest

from clewlock import measure, modelbench

VDD = 0.7
STEP = 0.1e-9
WINDOW = 40e-12
DECAY = 50e-9
START_ERROR = 200e-12


def level(time, rises, falls):
    """A logic waveform from rise and fall times, with 0.1 ns edges."""
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise) / STEP, 0, 1)
    for fall in falls:
        value -= np.clip((time - fall) / STEP, 0, 1)
    return VDD * value


def standby_record(stays, locks, stop=None):
    """Standby cycles of the given lengths, each followed by lock after its delay.

    The divided edges lag the reference by a decaying error after every exit,
    plus the detector's pin lag.
    """
    entries, exits, time_now = [], [], 1e-6
    for stay in stays:
        entries.append(time_now)
        exits.append(time_now + stay)
        time_now += stay + 2e-6
    stop = stop or time_now
    time = np.arange(0, stop, STEP)
    standby = level(time, entries, exits)
    locked = level(time, [0.5e-6] + [exit + delay for exit, delay in zip(exits, locks)], entries)
    reference = np.arange(0.2e-9, stop - 5e-9, modelbench.PERIOD)
    error = np.zeros_like(reference)
    for exit in exits:
        after = reference > exit
        error[after] = START_ERROR * np.exp(-(reference[after] - exit) / DECAY)
    divided = reference + error + modelbench.PIN_LAG
    return time, standby, locked, reference, divided, np.array(exits)


def relock(record, **options):
    time, standby, locked, reference, divided, _ = record
    return modelbench.relock_times(time, standby, locked, reference, divided, WINDOW, VDD, **options)


# Relock timing

def test_relock_of_a_known_record():
    record = standby_record([10e-6], [300e-9])
    exits, found, false_flags = relock(record)
    assert exits == pytest.approx(record[-1], abs=0.1e-9)
    assert found == pytest.approx([300e-9], abs=0.2e-9)
    assert false_flags == 0


def test_worst_relock_in_both_orders():
    for locks in ([250e-9, 320e-9], [320e-9, 250e-9]):
        _, found, _ = relock(standby_record([3e-6, 3e-6], locks))
        assert found == pytest.approx(locks, abs=0.2e-9)
        assert max(found) == pytest.approx(320e-9, abs=0.2e-9)


def test_lock_inside_the_window_passes_at_its_edge():
    # 20 cycles after exit the error is 200 ps * exp(-1.6) = 40.4 ps, at 22 it is 34.5 ps.
    _, found, false_flags = relock(standby_record([3e-6], [(22 + modelbench.QUALIFY) * modelbench.PERIOD]))
    assert found.size == 1 and np.isfinite(found[0])
    assert false_flags == 0


def test_flag_with_the_error_outside_the_window_is_false_and_lock_comes_later():
    # The flag rises 5 cycles after exit at 200 ps * exp(-0.4) = 134 ps of
    # error. The error stays inside 40 ps from cycle 21 on, so the lock is the
    # edge that ends the 16 cycles from there.
    _, found, false_flags = relock(standby_record([3e-6], [20e-9]))
    assert false_flags == 1
    period = modelbench.PERIOD
    assert (20 + modelbench.QUALIFY) * period < found[0] < (23 + modelbench.QUALIFY) * period


def test_pin_lag_is_taken_off_with_its_sign():
    record = list(standby_record([3e-6], [300e-9]))
    record[4] = record[4] + 36e-12
    _, found, false_flags = relock(record)
    assert np.isfinite(found[0]) and false_flags == 0
    record[4] = record[4] + 8e-12
    _, found, false_flags = relock(record)
    assert np.isnan(found[0]) and false_flags == 1


# Bad records

def test_no_lock_after_exit_gives_no_time():
    _, found, false_flags = relock(standby_record([3e-6], [5e-6]))
    assert np.isnan(found[0]) and false_flags == 0


def test_no_standby_exit_fails():
    time, standby, locked, reference, divided, _ = standby_record([3e-6], [300e-9])
    with pytest.raises(measure.MeasureError, match="never ends"):
        modelbench.relock_times(time, np.zeros_like(time), locked, reference, divided, WINDOW, VDD)


def test_garbled_record_fails():
    time, standby, locked, reference, divided, _ = standby_record([3e-6], [300e-9])
    standby[100] = np.nan
    with pytest.raises(measure.MeasureError, match="finite"):
        modelbench.relock_times(time, standby, locked, reference, divided, WINDOW, VDD)
    with pytest.raises(measure.MeasureError, match="finite"):
        modelbench.relock_times(time, standby[:-1], locked, reference, divided, WINDOW, VDD)


def test_missing_divided_edges_fail():
    time, standby, locked, reference, divided, exits = standby_record([3e-6], [300e-9])
    gap = (divided > exits[0] + 250e-9) & (divided < exits[0] + 290e-9)
    with pytest.raises(measure.MeasureError, match="half a period"):
        modelbench.relock_times(time, standby, locked, reference, divided[~gap], WINDOW, VDD)


# Restart time

def test_restart_time_of_a_known_ramp():
    start, tau = 0.2e-9, 0.6e-9
    middle = np.arange(0.25e-9, 5e-9, 0.125e-9)
    for tau in (0.3e-9, 0.6e-9):
        frequency = 4e9 * (1 - np.exp(-(middle - start) / tau))
        found = modelbench.restart_time(middle, frequency, start, 4e-9, 5e-9)
        assert found == pytest.approx(tau, rel=0.05)


def test_restart_time_needs_a_settled_frequency():
    middle = np.arange(0.25e-9, 3e-9, 0.25e-9)
    frequency = 4e9 * (1 - np.exp(-middle / 0.5e-9))
    with pytest.raises(modelbench.BenchError):
        modelbench.restart_time(middle, frequency, 0.2e-9, 4e-9, 5e-9)


# Detector

DETECTOR = {"up_width": 70e-12, "dn_width": 86e-12, "up_line": 27.5e-12, "dn_gate": 8.5e-12,
            "dn_line": 30e-12, "up_gate": 8.5e-12}


def test_detector_figures_of_known_delays():
    ton, window = modelbench.detector_figures(DETECTOR)
    assert ton == pytest.approx(78e-12)
    assert window == pytest.approx(19e-12)


def test_detector_takes_the_narrower_side_in_both_orders():
    swapped = {**DETECTOR, "up_line": 30e-12, "dn_line": 27.5e-12}
    assert modelbench.detector_figures(swapped)[1] == pytest.approx(19e-12)
    wide = {**DETECTOR, "up_line": 50e-12, "dn_line": 45e-12}
    assert modelbench.detector_figures(wide)[1] == pytest.approx(36.5e-12)


def test_detector_with_a_missing_or_garbled_measure_fails():
    with pytest.raises(modelbench.BenchError, match="no up_gate"):
        modelbench.detector_figures({name: value for name, value in DETECTOR.items() if name != "up_gate"})
    with pytest.raises(modelbench.BenchError, match="window"):
        modelbench.detector_figures({**DETECTOR, "up_line": 5e-12})
    with pytest.raises(modelbench.BenchError, match="on-time"):
        modelbench.detector_figures({**DETECTOR, "up_width": -70e-12, "dn_width": -86e-12})


# Fit and wiring

def test_lock_point_of_a_curve():
    assert modelbench.solve_vd([3.9e9, 3.5e9, 0.0], 4.0e9) == pytest.approx(0.1e9 / 3.5e9)
    assert modelbench.solve_vd([3.9e9, 3.5e9, -5e9], 4.0e9) == pytest.approx(0.02984, abs=1e-5)
    with pytest.raises(modelbench.BenchError):
        modelbench.solve_vd([3.0e9, 1e9, -5e9], 4.0e9)


def test_default_curves_are_every_band():
    curves = modelbench.default_curves()
    assert sorted(curves) == list(range(16))
    assert curves[2][0] == pytest.approx(3.851e9)
    assert all(curves[band][0] > curves[band + 1][0] for band in range(15))


def test_cosim_vectors_follow_the_interface():
    # d_cosim lists a vector's bits from the most significant down.
    bits_in = dict(zip(range(19, -1, -1), modelbench.COSIM_IN))
    assert (bits_in[0], bits_in[1], bits_in[2], bits_in[3]) == ("ref_clk", "div_clk", "rst_n", "standby")
    assert (bits_in[4], bits_in[5], bits_in[6], bits_in[7]) == ("slip", "dn", "window_edge", "reg_we")
    assert bits_in[8] == "reg_addr0" and bits_in[12] == "reg_wdata0" and bits_in[19] == "reg_wdata7"
    # ngspice's shim reads no output bit above 31 right.
    assert len(modelbench.COSIM_OUT) == 32
    bits_out = dict(zip(range(31, -1, -1), modelbench.COSIM_OUT))
    assert [bits_out[bit] for bit in range(4)] == ["band0", "band1", "band2", "band3"]
    assert [bits_out[bit] for bit in range(4, 12)] == ["m_code0", "m_code1", "m_code2", "run", "hold",
                                                       "preset", "pfd_clear", "restart"]
    assert bits_out[12] == "slice_en0" and bits_out[19] == "slice_en7"
    assert [bits_out[bit] for bit in range(20, 24)] == ["bias_en", "v2i_en", "locked", "ref_lost"]
    assert bits_out[24] == "reg_rdata0" and bits_out[31] == "reg_rdata7"


def test_pump_instance_follows_its_ports():
    line = modelbench.pump_instance(modelbench.pump_nodes("hold"))
    words = line.split()
    assert words[0] == "xcp" and words[-1] == "cp"
    assert len(words) - 2 == len(modelbench.subckt_ports("cp"))
    with pytest.raises(modelbench.BenchError, match="no net"):
        modelbench.pump_instance({"up": "up"})


# Standby schedule

def test_schedule_spreads_the_exits_over_one_period():
    spans = modelbench.standby_schedule()
    assert len(spans) == modelbench.PHASES
    phases = modelbench.exit_phases([leave for _, leave in spans])
    assert sorted(phases) == pytest.approx([(index + 0.5) * 360 / modelbench.PHASES
                                            for index in range(modelbench.PHASES)], abs=1e-6)
    first_entry, first_exit = spans[0]
    assert first_entry == modelbench.STANDBY_ENTRY
    assert modelbench.STANDBY <= first_exit - first_entry < modelbench.STANDBY + 2 * modelbench.PERIOD
    for (_, leave), (entry, stop) in zip(spans, spans[1:]):
        assert entry - leave == pytest.approx(modelbench.RELOCK_WINDOW)
        assert modelbench.REPEAT_STANDBY <= stop - entry < modelbench.REPEAT_STANDBY + 2 * modelbench.PERIOD


def test_exit_phase_reads_from_the_reference_edge():
    origin = modelbench.FIRST_EDGE
    assert modelbench.exit_phases([origin + 10 * modelbench.PERIOD + modelbench.PERIOD / 4]) == \
        pytest.approx([90.0])
    assert modelbench.exit_phases([origin + 3 * modelbench.PERIOD - modelbench.PERIOD / 8]) == \
        pytest.approx([315.0])


def test_schedule_without_phases_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.standby_schedule(phases=0)
    with pytest.raises(modelbench.BenchError):
        modelbench.standby_schedule(repeat=0.0)
