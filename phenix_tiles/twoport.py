import numpy as np


class TwoPortError(ValueError):
    pass


def matrices(s) -> np.ndarray:
    s = np.asarray(s, dtype=complex)
    if s.ndim < 2 or s.shape[-2:] != (2, 2):
        raise TwoPortError(f"S-parameters of shape {s.shape} are not 2 x 2 matrices")
    return s


def delta(s) -> np.ndarray:
    """Determinant of S, at each frequency of an array of 2 x 2 matrices."""
    s = matrices(s)
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def rollett(s) -> np.ndarray:
    """Rollett's K; infinite or nan where S12 S21 is zero."""
    s = matrices(s)
    numerator = 1 - abs(s[..., 0, 0]) ** 2 - abs(s[..., 1, 1]) ** 2 + abs(delta(s)) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        return numerator / (2 * abs(s[..., 0, 1] * s[..., 1, 0]))
