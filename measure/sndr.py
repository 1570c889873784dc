import numpy as np

FS = 6.144e6
BAND = 192e3
SIGNAL_BINS = 1
DC_BINS = 2

# leakage of the tone outside its own bins must stay this far below the in-band noise
LEAKAGE_MARGIN_DB = 20.0


def window(count):
    """Periodic Hann window: a tone with a whole number of cycles fills exactly three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def spectrum(codes):
    """One-sided power spectrum of the codes with a periodic Hann window, in code^2 per bin."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 64:
        raise ValueError("need a sequence of at least 64 codes")
    if not np.all(np.isfinite(codes)):
        raise ValueError("codes hold a value that is not a finite number")
    weights = window(len(codes))
    transform = np.fft.rfft((codes - codes.mean()) * weights)
    return np.abs(transform) ** 2 / (np.sum(weights ** 2) * len(codes) / 2)


def bin_offset(power, peak):
    """Fractional distance of the tone from its peak bin, from the Hann ratio of its neighbours."""
    centre = np.sqrt(power[peak])
    right = np.sqrt(power[peak + 1]) / centre
    left = np.sqrt(power[peak - 1]) / centre
    if right >= left:
        return (2 * right - 1) / (1 + right)
    return -(2 * left - 1) / (1 + left)


def leakage_share(offset, count):
    """Share of a tone's windowed power that falls outside its three bins."""
    tone = np.exp(2j * np.pi * (count // 4 + offset) * np.arange(count) / count)
    power = np.abs(np.fft.fft(tone * window(count))) ** 2
    inside = power[count // 4 - SIGNAL_BINS:count // 4 + SIGNAL_BINS + 1].sum()
    return 1 - inside / power.sum()


def sndr_db(codes, fs=FS, band=BAND):
    """Signal to noise and distortion in the band, the signal being the largest in-band bin.

    The record must hold a whole number of the tone's cycles: a tone whose leakage would
    not stay LEAKAGE_MARGIN_DB below the in-band noise is refused.
    """
    power = spectrum(codes)
    last = int(np.floor(band / fs * len(codes)))
    if last <= DC_BINS + 2 * SIGNAL_BINS + 1:
        raise ValueError("the record is too short to resolve the band")
    inband = power[:last + 1].copy()
    inband[:DC_BINS] = 0
    peak = int(np.argmax(inband[:last]))
    around = slice(max(peak - SIGNAL_BINS, DC_BINS), peak + SIGNAL_BINS + 1)
    signal = inband[around].sum()
    inband[around] = 0
    noise = inband.sum()
    if signal <= 0 or noise <= 0:
        raise ValueError("no signal or no noise in the band")

    share = leakage_share(bin_offset(power, peak), len(codes))
    if signal * share / (1 - share) > noise * 10 ** (-LEAKAGE_MARGIN_DB / 10):
        raise ValueError("the tone is not coherent with the record: its leakage reaches the noise floor")
    return float(10 * np.log10(signal / noise))


def coherent_frequency(target, count, fs=FS):
    """The frequency nearest target with an odd number of cycles in count samples."""
    cycles = max(1, int(round(target / fs * count)))
    cycles += cycles % 2 == 0
    return cycles * fs / count


def harmonics_dbc(codes, cycles, orders=(2, 3, 4, 5), fs=FS, band=BAND):
    """Power of each harmonic of a coherent tone of the given cycles against the tone's, in dBc,
    over the tone's three bins; a harmonic that folds outside the band is left out, and band None
    keeps every harmonic below fs/2."""
    power = spectrum(codes)
    count = len(codes)
    if not 1 + SIGNAL_BINS < cycles < count // 2 - SIGNAL_BINS:
        raise ValueError(f"{cycles} cycles do not fit a record of {count} codes")

    def tone(at):
        return power[at - SIGNAL_BINS:at + SIGNAL_BINS + 1].sum()

    signal = tone(cycles)
    if signal <= 0:
        raise ValueError("the tone has no power")
    result = {}
    for order in orders:
        at = (order * cycles) % count
        at = min(at, count - at)
        if (band is None or at / count * fs <= band) and at > DC_BINS + SIGNAL_BINS:
            result[order] = float(10 * np.log10(max(tone(at), 1e-300) / signal))
    return result
