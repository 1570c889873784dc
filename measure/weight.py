"""Reference weight of the combiner: the w that cancels the first-order leak of e1 in the band."""

import numpy as np

FS = 6.144e6
BAND = 192e3
SEGMENT = 1024
# bins of each segment left out around DC and around the tone
DC_BINS = 1
TONE_BINS = 2


def cross_spectra(first, second, segment=SEGMENT):
    """Welch cross-spectrum of two equal sequences, Hann segments overlapping by half."""
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(segment) / segment)
    starts = range(0, len(first) - segment + 1, segment // 2)
    total = np.zeros(segment // 2 + 1, dtype=complex)
    for start in starts:
        one = np.fft.rfft((first[start:start + segment] - np.mean(first[start:start + segment])) * window)
        two = np.fft.rfft((second[start:start + segment] - np.mean(second[start:start + segment])) * window)
        total += one * np.conj(two)
    return total / len(starts)


def reference_weight(k1, k2, u1, tone_hz=None, segment=SEGMENT):
    """w_ref from the codes k1, k2 and the unquantised stage-1 output u1 of one record.

    y[n] = k1[n-1] - w (k2[n] - k2[n-1]) = A - w B, and e1 = u1 - k1 is the stage-1 quantization
    error. w_ref is the ratio of the in-band cross-spectra of A and of B with e1, so that A - w_ref B
    holds no e1 in the band.
    """
    k1, k2, u1 = (np.asarray(values, dtype=float) for values in (k1, k2, u1))
    if k1.ndim != 1 or k1.shape != k2.shape or k1.shape != u1.shape:
        raise ValueError("k1, k2 and u1 must be sequences of equal length")
    if len(k1) < 8 * segment:
        raise ValueError(f"need at least {8 * segment} codes for the cross-spectra")
    if not (np.all(np.isfinite(k1)) and np.all(np.isfinite(k2)) and np.all(np.isfinite(u1))):
        raise ValueError("the codes hold a value that is not a finite number")
    error = (u1 - k1)[:-1]
    first = k1[:-1]
    second = np.diff(k2)
    band = np.arange(DC_BINS + 1, int(BAND / FS * segment) + 1)
    if tone_hz is not None:
        tone = tone_hz / FS * segment
        band = band[np.abs(band - tone) > TONE_BINS]
    if len(band) < 4:
        raise ValueError("too few bins in the band")
    # Sums of the cross-spectra, not of their squares, so that noise of A or B that does not
    # come from e1 leaves no bias.
    into_first = np.sum(cross_spectra(first, error, segment)[band])
    into_second = np.sum(cross_spectra(second, error, segment)[band])
    if not abs(into_second) > 0:
        raise ValueError("k2 holds no trace of e1 in the band")
    return float((into_first / into_second).real)
