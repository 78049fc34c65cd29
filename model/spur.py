# =============================================================================
# spur.py  fractional spurs of the output phase
# =============================================================================

import numpy as np
import scipy.signal

from model.loop import Loop


def tones(phase, fref, lowest):
    """Tones of a phase record (rad, one sample a reference cycle) in dBc.

    A flat-top window reads each tone's amplitude within a few hundredths
    of a dB wherever it falls between bins, and a phase tone of amplitude
    beta stands beta / 2 below the carrier. Returns (freq, dbc) of the
    largest tone at or above LOWEST Hz, and the whole spectrum.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.size < 256 or not np.all(np.isfinite(phase)):
        raise ValueError("need 256 or more finite phase samples")
    phase = scipy.signal.detrend(phase, type="linear")
    window = scipy.signal.windows.flattop(phase.size, sym=False)
    spectrum = np.abs(np.fft.rfft(phase * window)) * 2 / np.sum(window)
    freq = np.fft.rfftfreq(phase.size, 1 / fref)
    above = freq >= lowest
    if not np.any(above):
        raise ValueError("no bins above %.3g Hz" % lowest)
    index = np.nonzero(above)[0][np.argmax(spectrum[above])]
    with np.errstate(divide="ignore"):
        dbc = 20 * np.log10(spectrum / 2)
    return float(freq[index]), float(dbc[index]), freq, dbc


def loop_spur(loop, record=8192, lowest=100e3):
    """Worst fractional spur of LOOP as it stands, over RECORD cycles.

    The LMS, the trim and the reference's noise are stopped for the
    record, so every tone left is the loop's own and all of them add in
    one waveform.
    """
    loop.adapt = loop.trim_adapt = False
    loop.reference_noise = 0.0
    record_cycles = loop.run(record, keep=("freq",))["freq"]
    fref = loop.blocks.fref
    phase = 2 * np.pi * np.cumsum(record_cycles - loop.ratio * fref) / fref
    freq, dbc, _, _ = tones(phase, fref, lowest)
    return {"spur_dbc": dbc, "spur_hz": freq, "gain": loop.lms.gain, "bow": loop.lms.bow,
            "trim": loop.trim.code, "cal_fail": loop.lms.failed or loop.trim.failed}


def channel_spur(blocks, ratio, band, icp, k, vtune, settle=6000, record=8192, lowest=100e3,
                 trim_step=1e-12, reference_noise=0.0, seed=1, gain=None, bow=None):
    """Worst fractional spur on one channel after SETTLE cycles from its lock point.

    The trim adapts through SETTLE cycles, with the reference's noise as
    dither, and so does the LMS unless GAIN and BOW are given, which it
    then holds.
    """
    loop = Loop(blocks, ratio, band, icp, k=k, vtune=vtune, trim_step=trim_step,
                reference_noise=reference_noise, seed=seed, gain=gain, bow=bow,
                adapt=gain is None)
    loop.trim_adapt = True
    loop.run(settle, keep=())
    return loop_spur(loop, record, lowest)
