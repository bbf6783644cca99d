import sys

import numpy as np
import skrf

from closematch.rf import BOLTZMANN, T0, Z0

MAIN_FREQUENCY = 7e9
BAND = np.linspace(6e9, 8e9, 21)
GATE_Q = 10.0  # the lumped gate inductor's Q at 7 GHz
KELVIN = 273.15


class ModelError(RuntimeError):
    pass


# TWO-PORTS
# Every network is referred to 50 ohm. Noise is the ABCD correlation matrix of the
# input-referred sources (series v, shunt i), one-sided, in V2/Hz, VA/Hz and A2/Hz:
# [[<v v*>, <v i*>], [<i v*>, <i i*>]], as scikit-rf cascades it.

def _frequency(frequency):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if frequency.ndim != 1 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ModelError("frequencies must be positive and finite")
    return frequency


def two_port(frequency, s, noise=None):
    frequency = _frequency(frequency)
    s = np.asarray(s, dtype=complex).reshape(len(frequency), 2, 2)
    if not np.all(np.isfinite(s)):
        raise ModelError("S-parameters must be finite")
    grid = skrf.Frequency.from_f(frequency, unit="Hz")
    network = skrf.Network(frequency=grid, s=s, z0=Z0)
    if noise is not None:
        noise = np.asarray(noise, dtype=complex).reshape(len(frequency), 2, 2)
        if not np.all(np.isfinite(noise)):
            raise ModelError("noise correlation must be finite")
        network.noise = noise
        network.noise_freq = grid
    return network


def series(frequency, impedance):
    """A series impedance between the ports, noiseless until thermal() gives it a temperature."""
    frequency = _frequency(frequency)
    z = np.broadcast_to(np.asarray(impedance, dtype=complex), frequency.shape)
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = z / (z + 2 * Z0)
    s[:, 0, 1] = s[:, 1, 0] = 2 * Z0 / (z + 2 * Z0)
    return two_port(frequency, s)


def chain_noise_from_admittance(abcd, cy):
    """Admittance-form correlation to chain form: T Cy T^H with T = [[0, B], [1, D]]."""
    transform = np.zeros_like(abcd)
    transform[:, 0, 1] = abcd[:, 0, 1]
    transform[:, 1, 0] = 1
    transform[:, 1, 1] = abcd[:, 1, 1]
    return transform @ cy @ np.conj(np.swapaxes(transform, 1, 2))


def thermal(network, temp_k):
    """A passive network at one temperature: Cy = 4 k T Re(Y), with Re the Hermitian part."""
    if not temp_k > 0:
        raise ModelError(f"temperature {temp_k} K must be positive")
    y = network.y
    cy = 2 * BOLTZMANN * temp_k * (y + np.conj(np.swapaxes(y, 1, 2)))
    return two_port(network.f, network.s, chain_noise_from_admittance(network.a, cy))


def noise_from_parameters(fmin, rn, yopt):
    """Chain correlation from Fmin (linear), Rn (ohm) and Yopt (S)."""
    fmin, rn, yopt = (np.atleast_1d(np.asarray(value)) for value in (fmin, rn, yopt))
    scale = 4 * BOLTZMANN * T0
    cross = (fmin - 1) / 2 - rn * np.conj(yopt)
    noise = np.empty((len(fmin), 2, 2), dtype=complex)
    noise[:, 0, 0] = scale * rn
    noise[:, 0, 1] = scale * cross
    noise[:, 1, 0] = scale * np.conj(cross)
    noise[:, 1, 1] = scale * rn * np.abs(yopt)**2
    return noise


def noise_parameters(noise):
    """Fmin (linear), Rn (ohm) and Yopt (S) of a chain correlation."""
    scale = 4 * BOLTZMANN * T0
    cv, cvi, ci = noise[:, 0, 0].real, noise[:, 0, 1], noise[:, 1, 1].real
    rn = cv / scale
    bopt = np.imag(cvi) / cv
    gopt = np.sqrt(np.maximum(ci / cv - bopt**2, 0))
    yopt = gopt + 1j * bopt
    fmin = 1 + 2 * np.real(cvi + cv * np.conj(yopt)) / scale
    return fmin, rn, yopt


def noise_figure(network, zs=Z0):
    """F against a source at 290 K: 1 + z^H C z / (4 k T0 Re Zs), z = [1, Zs*]."""
    if not network.noisy:
        raise ModelError("the network carries no noise")
    zs = np.broadcast_to(np.asarray(zs, dtype=complex), network.f.shape)
    c = network.noise
    added = (c[:, 0, 0] + 2 * np.real(zs * c[:, 1, 0]) + np.abs(zs)**2 * c[:, 1, 1]).real
    return 1 + added / (4 * BOLTZMANN * T0 * zs.real)


def cascade(networks, noisy=True):
    """Networks in signal order. Without noise, any noise they carry is left out."""
    networks = list(networks)
    if not networks:
        raise ModelError("nothing to cascade")
    if noisy and not all(network.noisy for network in networks):
        raise ModelError("a noisy cascade needs the noise of every two-port")
    if not noisy:
        networks = [two_port(network.f, network.s) for network in networks]
    result = networks[0]
    for network in networks[1:]:
        if len(result.f) != len(network.f) or not np.allclose(result.f, network.f, rtol=1e-12, atol=0):
            raise ModelError("two-ports on different frequency grids")
        result = result ** network
    return result


def input_impedance(network, load=Z0):
    s = network.s
    gamma_load = (load - Z0) / (load + Z0)
    gamma = s[:, 0, 0] + s[:, 0, 1] * s[:, 1, 0] * gamma_load / (1 - s[:, 1, 1] * gamma_load)
    return Z0 * (1 + gamma) / (1 - gamma)


# NOISE FROM SOURCE TERMINATIONS
# With the source EMF referred noise e at a source impedance Zs = R + jX,
# |e|^2 = Cv + 2 R Re(Civ) - 2 X Im(Civ) + |Zs|^2 Ci, with Civ = <i v*>.
# Four or more terminations give the four real unknowns by least squares.

def fit_noise(impedances, densities, tolerance=1e-4):
    """Chain correlation (n x 2 x 2) from terminations (m x n) and noise EMF densities in V/sqrt(Hz) (m x n)."""
    impedances = np.asarray(impedances, dtype=complex)
    densities = np.asarray(densities, dtype=float)
    if impedances.shape != densities.shape or impedances.ndim != 2 or impedances.shape[0] < 4:
        raise ModelError("the noise fit needs at least four terminations on one frequency grid")
    if not (np.all(np.isfinite(densities)) and np.all(densities > 0)):
        raise ModelError("noise densities must be positive and finite")
    if np.any(impedances.real <= 0):
        raise ModelError("every source termination needs a positive real part")

    noise = np.empty((impedances.shape[1], 2, 2), dtype=complex)
    for k in range(impedances.shape[1]):
        zs = impedances[:, k]
        rows = np.column_stack([np.ones(len(zs)), 2 * zs.real / Z0, -2 * zs.imag / Z0, np.abs(zs / Z0)**2])
        power = densities[:, k]**2
        solution, *_ = np.linalg.lstsq(rows, power, rcond=None)
        misfit = np.max(np.abs(rows @ solution - power) / power)
        if misfit > tolerance:
            raise ModelError(f"noise at {k}: terminations disagree with a linear two-port by {misfit:.2g}")
        cv, a, b, ci = solution[0], solution[1] / Z0, solution[2] / Z0, solution[3] / Z0**2
        if cv <= 0 or ci <= 0 or a * a + b * b > cv * ci * (1 + 1e-6):
            raise ModelError(f"noise at {k}: the fitted correlation is not physical")
        noise[k] = [[cv, a - 1j * b], [a + 1j * b, ci]]
    return noise


# BLOCKS

def input_network(frequency, lg, cblock, temp_c, q=GATE_Q):
    """Tester's DC block, then the gate inductor Lg with its series R = 2 pi 7 GHz Lg / Q at the circuit temperature."""
    omega = 2 * np.pi * _frequency(frequency)
    r_lg = 2 * np.pi * MAIN_FREQUENCY * lg / q
    impedance = 1 / (1j * omega * cblock) + r_lg + 1j * omega * lg
    return thermal(series(frequency, impedance), temp_c + KELVIN)


def output_block(frequency, cblock, temp_c):
    omega = 2 * np.pi * _frequency(frequency)
    return thermal(series(frequency, 1 / (1j * omega * cblock)), temp_c + KELVIN)


def amplifier(stage1, stage2, buffer, lg, cblock, temp_c):
    """The cascade in signal order: input network, stage 1 with its cap bank, stage 2, buffer, output block."""
    frequency = stage1.f
    chain = [input_network(frequency, lg, cblock, temp_c), stage1, stage2, buffer,
             output_block(frequency, cblock, temp_c)]
    return cascade(chain)


# FIGURES

def db(values):
    return 20 * np.log10(np.abs(values))


def at(frequency, values, where=MAIN_FREQUENCY):
    frequency = np.asarray(frequency)
    if not frequency[0] * (1 - 1e-9) <= where <= frequency[-1] * (1 + 1e-9):
        raise ModelError(f"{where:g} Hz is outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(where, frequency, values))


def figures(network):
    """S21 and S11 in dB and, for a noisy cascade, NF in dB at a 50 ohm source, over the grid."""
    result = {"s21_db": db(network.s[:, 1, 0]), "s11_db": db(network.s[:, 0, 0])}
    if network.noisy:
        result["nf_db"] = 10 * np.log10(noise_figure(network))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["bench"]:
        from closematch import model_bench
        return model_bench.main(argv[1:])
    if argv[:1] == ["spread"]:
        from closematch import model_spread
        return model_spread.main(argv[1:])
    print("usage: python3 -m closematch.model {bench,spread} ...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
