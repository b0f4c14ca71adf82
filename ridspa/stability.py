# =============================================================================
# stability.py   Edwards-Sinsky stability factor
# =============================================================================
import numpy as np

from . import MeasurementError


def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky mu of a two-port at each frequency (load side)."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    if not (s11.shape == s12.shape == s21.shape == s22.shape) or s11.size == 0:
        raise MeasurementError("the four S-parameters must be equal, non-empty arrays")
    if not all(np.all(np.isfinite(s)) for s in (s11, s12, s21, s22)):
        raise MeasurementError("an S-parameter is not finite")
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_min(frequency, s11, s12, s21, s22, low=None, high=None, max_step=None):
    """Least mu over the band, with the frequency where it falls."""
    frequency = np.asarray(frequency, dtype=float)
    mu = mu_factor(s11, s12, s21, s22)
    if frequency.shape != mu.shape:
        raise MeasurementError("frequency and S-parameters differ in length")
    band = np.ones_like(frequency, dtype=bool)
    if low is not None:
        band &= frequency >= low * (1 - 1e-9)
    if high is not None:
        band &= frequency <= high * (1 + 1e-9)
    if not np.any(band):
        raise MeasurementError("no frequency in the band")
    covered = np.sort(frequency[band])
    if low is not None and covered[0] > low * (1 + 1e-9):
        raise MeasurementError(f"the sweep starts at {covered[0]:.4g} Hz, above {low:.4g} Hz")
    if high is not None and covered[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"the sweep ends at {covered[-1]:.4g} Hz, below {high:.4g} Hz")
    if max_step is not None and len(covered) > 1 and np.max(np.diff(covered)) > max_step * (1 + 1e-9):
        raise MeasurementError(f"the sweep has a gap of {np.max(np.diff(covered)):.4g} Hz "
                               f"(at most {max_step:.4g} Hz)")
    index = np.argmin(np.where(band, mu, np.inf))
    return float(mu[index]), float(frequency[index])
