"""Stability factor mu of a two-port, and the differential and common-mode two-ports of a
differential four-port, from S-parameters (scikit-rf).

    mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|),   D = S11 S22 - S12 S21

(Edwards and Sinsky, 1992): mu > 1 at a frequency if and only if the two-port is unconditionally
stable there; mu is the distance from the centre of the load's Smith chart to the nearest load
that makes the input unstable. mu_prime, the same for the source, swaps S11 and S22; the two
cross 1 together. mu is the figure (as in the usual RF simulators' "Mu"); mu_prime is given for
reference: near DC it tends to 1/|S11| of an AC-coupled input, which says nothing of stability.

A differential four-port (ports in the order in_p, in_n, out_p, out_n) is converted with
scikit-rf's se2gmm to mixed mode [D_in, D_out, C_in, C_out] (100 ohm differential, 25 ohm common
mode reference for 50 ohm single-ended ports); its differential two-port is (D_in, D_out) and
its common-mode two-port (C_in, C_out).

The four-port comes from an ngspice `.sp` run written with `wrdata`: one row per frequency,
and for each of the 16 vectors S_i_j (i, j = 1..4, row-major) the columns frequency, real, imag.
read_wrdata refuses a file that is missing, empty, short of columns, not numeric, not finite,
or whose frequencies are not the same rising axis in every vector.
"""

import os

import numpy as np
import skrf


def _two_port(s):
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError(f"mu needs S of shape (nf, 2, 2), got {s.shape}")
    return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


def mu_of_s(s):
    """mu of two-ports. s: complex array (nf, 2, 2). Returns (nf,)."""
    s11, s12, s21, s22 = _two_port(s)
    d = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - d * np.conj(s11)) + abs(s12 * s21))


def mu_prime_of_s(s):
    """mu' (source side) of two-ports: mu with the ports swapped."""
    return mu_of_s(np.asarray(s, dtype=complex)[:, ::-1, ::-1])


def mu(net):
    """mu of a two-port skrf.Network over its frequencies."""
    if net.nports != 2:
        raise ValueError(f"mu needs a two-port, got {net.nports} ports")
    return mu_of_s(net.s)


def mixed_mode(net4):
    """(differential, common-mode) two-ports of a four-port ordered in_p, in_n, out_p, out_n."""
    if net4.nports != 4:
        raise ValueError(f"mixed_mode needs a four-port, got {net4.nports} ports")
    mm = net4.copy()
    mm.se2gmm(p=2)
    dm = mm.subnetwork([0, 1])
    cm = mm.subnetwork([2, 3])
    return dm, cm


def read_wrdata(path, nports=4, z0=50.0):
    """skrf.Network from an ngspice wrdata file of S_i_j vectors (see the module's text)."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"S-parameter file missing: {path}")
    n2 = nports * nports
    rows = []
    with open(path) as f:
        for k, line in enumerate(f, 1):
            t = line.split()
            if not t:
                continue
            if len(t) != 3 * n2:
                raise ValueError(f"{path}:{k}: {len(t)} columns, expected {3 * n2} "
                                 f"(frequency, re, im for {n2} S-parameters)")
            try:
                rows.append([float(x) for x in t])
            except ValueError:
                raise ValueError(f"{path}:{k}: not a number in {line.strip()[:60]!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} frequency rows, need at least 2")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{path}: non-finite value")
    f = a[:, 0]
    for j in range(1, n2):
        if not np.array_equal(a[:, 3 * j], f):
            raise ValueError(f"{path}: vector {j + 1} has another frequency axis")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError(f"{path}: frequencies not positive and rising")
    s = (a[:, 1::3] + 1j * a[:, 2::3]).reshape(len(f), nports, nports)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=z0)


def mu_min_of_file(path):
    """(mu_dm_min, mu_cm_min, f_dm, f_cm) of one four-port file: least mu and where it falls."""
    dm, cm = mixed_mode(read_wrdata(path))
    mdm, mcm = mu(dm), mu(cm)
    if not (np.all(np.isfinite(mdm)) and np.all(np.isfinite(mcm))):
        raise ValueError(f"{path}: mu is not finite")
    f = dm.f
    return (float(mdm.min()), float(mcm.min()), float(f[mdm.argmin()]), float(f[mcm.argmin()]))
