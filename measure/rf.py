"""Small-signal figures: gain, port impedance, S11 and noise figure."""

import numpy as np
import skrf
from scipy.constants import k as BOLTZMANN

from measure.errors import MeasureError

__all__ = ["db20", "interpolate", "gain_db", "port_impedance", "s11_db", "nf_db", "noise_temperature"]


def db20(x):
    """20 log10 |x|."""
    return 20.0 * np.log10(np.abs(x))


def interpolate(freq, values, f):
    """Complex `values` at frequency `f`, linear in frequency.

    The sweep must rise monotonically and contain `f`, because extrapolating
    outside it would hide a bench that swept the wrong band.
    """
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or len(freq) < 2 or freq.shape != values.shape:
        raise MeasureError("interpolate needs two equal-length sweeps of at least 2 points")
    if not np.all(np.diff(freq) > 0):
        raise MeasureError("frequency sweep does not rise monotonically")
    f_array = np.asarray(f, dtype=float)
    if np.any(f_array < freq[0]) or np.any(f_array > freq[-1]):
        raise MeasureError(
            f"frequency {f} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz"
        )
    real = np.interp(f_array, freq, np.real(values))
    if not np.iscomplexobj(values):
        return real
    return real + 1j * np.interp(f_array, freq, np.imag(values))


def gain_db(v_out_diff, v_emf):
    """Voltage gain from the available port voltage to the differential load.

    A matched source delivers half of its EMF to the port, so the reference
    is |v_emf| / 2.
    """
    return 20.0 * np.log10(np.abs(v_out_diff) / (np.abs(v_emf) / 2.0))


def port_impedance(v_port, v_emf, r_source):
    """Impedance seen by a source EMF behind `r_source`, from the port voltage."""
    return r_source * np.asarray(v_port) / (np.asarray(v_emf) - np.asarray(v_port))


def s11_db(z_in, z0=100.0):
    """Input reflection |S11| in dB against a real reference `z0`.

    An exact match gives -inf.
    """
    z_in = np.asarray(z_in, dtype=complex)
    s = skrf.network.z2s(z_in.reshape(-1, 1, 1), z0)
    with np.errstate(divide="ignore"):
        return db20(s[:, 0, 0]).reshape(z_in.shape)[()]


def nf_db(input_noise_v_per_rthz, r_source=100.0, t_source=290.0):
    """Noise figure from ngspice's input-referred noise density.

    ngspice refers the total output noise, the source resistor's own noise
    included, to the input, so the ratio to 4kTR of the source is the noise
    factor.
    """
    v_n = np.abs(np.asarray(input_noise_v_per_rthz))
    return 10.0 * np.log10(v_n**2 / (4.0 * BOLTZMANN * t_source * r_source))


def noise_temperature(output_density, input_density, total_output_density, resistance):
    """Noise temperature in kelvin of one resistor, from its part of a .noise run's output.

    The resistor's output density over the run's gain (total output over input-referred density)
    is its own open-circuit density, sqrt(4 k T R).
    """
    own = np.abs(np.asarray(output_density)) * np.abs(np.asarray(input_density)) / np.abs(
        np.asarray(total_output_density))
    return own**2 / (4.0 * BOLTZMANN * resistance)
