"""Channel generator"""

import argparse
import pathlib
import sys

import numpy as np
import skrf
from scipy.optimize import brentq

LIGHT_SPEED = 299792458.0
Z_REF = 40.0
F_NYQUIST = 5.6e9
LOSS_TARGET_DB = 6.0

# stripline cross-section
EPS_R = 3.7
TAN_DELTA = 0.015
R_DC = 36.0
DEBYE_LOW = 1e4
DEBYE_HIGH = 1e12

# channel make-up
BOARD_LENGTH = 30e-3
CONTROLLER_PACKAGE_LENGTH = 5e-3
DRAM_PACKAGE_LENGTH = 3e-3
BALL_L = 0.3e-9
BALL_C = 80e-15
PAD_C = 200e-15

# frequency grid
F_STEP = 20e6
F_STOP = 40e9

# fit
POLES_REAL = 2
POLES_COMPLEX = 14
DELAY_MARGIN = 0.97

OUT_DIR = pathlib.Path(__file__).resolve().parent


def frequencies():
    return np.arange(0.0, F_STOP + F_STEP / 2, F_STEP)


def permittivity(freqs):
    # Wideband Debye (Djordjevic-Sarkar) keeps tan delta flat and the line causal
    omega = 2 * np.pi * np.asarray(freqs, dtype=float)
    omega_low = 2 * np.pi * DEBYE_LOW
    omega_high = 2 * np.pi * DEBYE_HIGH
    decades = np.log10(DEBYE_HIGH / DEBYE_LOW)

    def shape(w):
        return np.log10((omega_high + 1j * w) / (omega_low + 1j * w)) / decades

    w_ref = 2 * np.pi * F_NYQUIST
    spread = -EPS_R * TAN_DELTA / np.imag(shape(w_ref))
    eps_inf = EPS_R - spread * np.real(shape(w_ref))
    return eps_inf + spread * shape(omega)


def line_constants(freqs, r_skin):
    """Series impedance and shunt admittance per metre."""
    freqs = np.asarray(freqs, dtype=float)
    omega = 2 * np.pi * freqs
    c_reference = np.sqrt(EPS_R) / (Z_REF * LIGHT_SPEED)

    # Skin branch tends to R_DC at low frequency and to r_skin * sqrt(f / 1 GHz) * (1 + j) above
    f_skin = 1e9 * (R_DC / r_skin) ** 2 / 2

    def internal(f):
        return R_DC * np.sqrt(1 + 1j * f / f_skin)

    # Trim the external inductance so that the line is 40 ohm at 5.6 GHz with its internal inductance
    l_internal_nyquist = np.imag(internal(F_NYQUIST)) / (2 * np.pi * F_NYQUIST)
    l_external = Z_REF ** 2 * c_reference - l_internal_nyquist
    series = internal(freqs) + 1j * omega * l_external

    shunt = 1j * omega * c_reference * permittivity(freqs) / EPS_R
    return series, shunt


def rlgc_table(freqs, r_skin):
    series, shunt = line_constants(freqs, r_skin)
    omega = 2 * np.pi * np.asarray(freqs, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        return {
            "R": series.real,
            "L": series.imag / omega,
            "G": shunt.real,
            "C": shunt.imag / omega,
        }


def line_abcd(freqs, length, r_skin):
    series, shunt = line_constants(freqs, r_skin)
    gamma_length = np.sqrt(series * shunt) * length

    # Write sinh(x)/x so that the DC point needs no special case
    safe = np.where(np.abs(gamma_length) < 1e-12, 1.0, gamma_length)
    sinhc = np.where(np.abs(gamma_length) < 1e-12, 1.0, np.sinh(safe) / safe)
    abcd = np.empty((len(series), 2, 2), dtype=complex)
    abcd[:, 0, 0] = np.cosh(gamma_length)
    abcd[:, 0, 1] = series * length * sinhc
    abcd[:, 1, 0] = shunt * length * sinhc
    abcd[:, 1, 1] = np.cosh(gamma_length)
    return abcd


def shunt_abcd(admittance):
    abcd = np.zeros((len(admittance), 2, 2), dtype=complex)
    abcd[:, 0, 0] = 1
    abcd[:, 1, 0] = admittance
    abcd[:, 1, 1] = 1
    return abcd


def series_abcd(impedance):
    abcd = np.zeros((len(impedance), 2, 2), dtype=complex)
    abcd[:, 0, 0] = 1
    abcd[:, 0, 1] = impedance
    abcd[:, 1, 1] = 1
    return abcd


def to_network(abcd, freqs, name):
    frequency = skrf.Frequency.from_f(freqs, unit="Hz")
    return skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, Z_REF), z0=Z_REF, name=name)


def sections(freqs, r_skin):
    """Named sections from the controller pad (port 1) to the DRAM pad (port 2)."""
    omega = 2 * np.pi * freqs
    pad = shunt_abcd(1j * omega * PAD_C)
    ball = series_abcd(1j * omega * BALL_L) @ shunt_abcd(1j * omega * BALL_C)
    ball_reversed = shunt_abcd(1j * omega * BALL_C) @ series_abcd(1j * omega * BALL_L)
    return [
        ("controller_pad", pad),
        ("controller_package", line_abcd(freqs, CONTROLLER_PACKAGE_LENGTH, r_skin)),
        ("controller_ball", ball),
        ("board", line_abcd(freqs, BOARD_LENGTH, r_skin)),
        ("dram_ball", ball_reversed),
        ("dram_package", line_abcd(freqs, DRAM_PACKAGE_LENGTH, r_skin)),
        ("dram_pad", pad),
    ]


def channel_abcd(freqs, r_skin):
    total = np.broadcast_to(np.eye(2, dtype=complex), (len(freqs), 2, 2)).copy()
    for _, abcd in sections(freqs, r_skin):
        total = total @ abcd
    return total


def loss_db(freqs, r_skin):
    s = skrf.network.a2s(channel_abcd(np.atleast_1d(freqs), r_skin), Z_REF)
    return -20 * np.log10(np.abs(s[:, 1, 0]))


def solve_skin():
    def error(r_skin):
        return loss_db(np.array([F_NYQUIST]), r_skin)[0] - LOSS_TARGET_DB

    return brentq(error, 50.0, 2000.0, xtol=1e-6)


def flight_time(freqs, r_skin):
    # Phase delay of the three lines at the top of the grid
    series, shunt = line_constants(np.array([freqs[-1]]), r_skin)
    beta = np.imag(np.sqrt(series * shunt))[0]
    length = BOARD_LENGTH + CONTROLLER_PACKAGE_LENGTH + DRAM_PACKAGE_LENGTH
    return beta * length / (2 * np.pi * freqs[-1])


def delay_free(network, delay):
    s = network.s.copy()
    advance = np.exp(2j * np.pi * network.f * delay)
    s[:, 1, 0] *= advance
    s[:, 0, 1] *= advance
    return skrf.Network(frequency=network.frequency, s=s, z0=Z_REF, name="channel_delay_free")


def fit(network):
    fitter = skrf.vectorFitting.VectorFitting(network)
    fitter.vector_fit(n_poles_real=POLES_REAL, n_poles_cmplx=POLES_COMPLEX,
                      init_pole_spacing="lin", fit_constant=True, fit_proportional=False)
    passive = fitter.is_passive()
    if not passive:
        print("fit: not passive, enforcing passivity")
        fitter.passivity_enforce(f_max=4 * F_STOP)
        passive = fitter.is_passive()
    return fitter, passive


def fit_error(fitter, network):
    worst = 0.0
    for i in range(2):
        for j in range(2):
            model = fitter.get_model_response(i, j, network.f)
            worst = max(worst, np.max(np.abs(model - network.s[:, i, j])))
    return worst


def model_order(poles):
    return int(np.sum(np.where(np.imag(poles) == 0, 1, 2)))


def spice_value(value):
    return f"{value:.12g}"


def write_subcircuit(path, fitter, delay, summary):
    """Write the fitted two-port as scaled state equations with the delay line behind port 2."""
    poles = fitter.poles
    residues = fitter.residues
    constants = fitter.constant_coeff
    ports = ["a", "x"]
    state_c = 1e-12
    wave_v = 1 / (2 * np.sqrt(Z_REF))
    wave_i = np.sqrt(Z_REF) / 2
    gain_b = 2 / np.sqrt(Z_REF)

    lines = [
        "* Generated by channel/build.py from the channel's RLGC model. Do not edit.",
        "* Rerun it from the repository root: .venv/bin/python channel/build.py",
    ]
    lines += [f"* {text}" for text in summary]
    lines += [
        "*",
        "* Port a is the controller pad and b the DRAM pad, both with their 200 fF.",
        "* Reflections from a load on b other than 40 ohm arrive late by twice the",
        "* delay, because the delay line sits between the fit and b.",
        ".subckt channel a b",
    ]

    for i, port in enumerate(ports):
        lines += ["", f"* port {port}"]
        lines.append(f"Vsense_{port} {port} s_{port} 0")
        lines.append(f"Rref_{port} s_{port} 0 {spice_value(Z_REF)}")

        for j, source in enumerate(ports):
            index = i * 2 + j
            d = constants[index]
            if d != 0.0:
                lines.append(f"Gd_{port}_{source} 0 s_{port} {source} 0 {spice_value(gain_b * d * wave_v)}")
                lines.append(f"Fd_{port}_{source} 0 s_{port} Vsense_{source} {spice_value(gain_b * d * wave_i)}")
            for k, pole in enumerate(poles):
                scale = np.abs(pole)
                residue = residues[index, k]
                if np.imag(pole) == 0:
                    lines.append(f"Gr{k}_{port}_{source} 0 s_{port} x{k}_{source} 0 "
                                 f"{spice_value(gain_b * residue.real / scale)}")
                else:
                    lines.append(f"Gr{k}_{port}_{source} 0 s_{port} x{k}r_{source} 0 "
                                 f"{spice_value(gain_b * residue.real / scale)}")
                    lines.append(f"Gi{k}_{port}_{source} 0 s_{port} x{k}i_{source} 0 "
                                 f"{spice_value(gain_b * residue.imag / scale)}")

        # State node voltages carry |pole| times the textbook states so they sit near the port waves
        lines += ["", f"* states driven by port {port}"]
        for k, pole in enumerate(poles):
            scale = np.abs(pole)
            g_in = state_c * scale
            g_loss = -state_c * pole.real
            if np.imag(pole) == 0:
                node = f"x{k}_{port}"
                lines.append(f"C{k}_{port} {node} 0 {spice_value(state_c)}")
                lines.append(f"R{k}_{port} {node} 0 {spice_value(1 / g_loss)}")
                lines.append(f"Gv{k}_{port} 0 {node} {port} 0 {spice_value(g_in * wave_v)}")
                lines.append(f"Fv{k}_{port} 0 {node} Vsense_{port} {spice_value(g_in * wave_i)}")
            else:
                real_node = f"x{k}r_{port}"
                imag_node = f"x{k}i_{port}"
                g_turn = state_c * pole.imag
                lines.append(f"C{k}r_{port} {real_node} 0 {spice_value(state_c)}")
                lines.append(f"R{k}r_{port} {real_node} 0 {spice_value(1 / g_loss)}")
                lines.append(f"Gv{k}_{port} 0 {real_node} {port} 0 {spice_value(2 * g_in * wave_v)}")
                lines.append(f"Fv{k}_{port} 0 {real_node} Vsense_{port} {spice_value(2 * g_in * wave_i)}")
                lines.append(f"Gt{k}r_{port} 0 {real_node} {imag_node} 0 {spice_value(g_turn)}")
                lines.append(f"C{k}i_{port} {imag_node} 0 {spice_value(state_c)}")
                lines.append(f"R{k}i_{port} {imag_node} 0 {spice_value(1 / g_loss)}")
                lines.append(f"Gt{k}i_{port} 0 {imag_node} {real_node} 0 {spice_value(-g_turn)}")

    lines += [
        "",
        "* bulk delay",
        f"Tdelay x 0 b 0 z0={spice_value(Z_REF)} td={spice_value(delay)} rel=10",
        ".ends channel",
        "",
    ]
    path.write_text("\n".join(lines))


def write_touchstone(path, network, summary):
    body = network.write_touchstone(return_string=True, form="ri", skrf_comment=False)
    header = [
        "! Generated by channel/build.py from the channel's RLGC model. Do not edit.",
        "! Port 1 is the controller pad and port 2 the DRAM pad, both with their 200 fF.",
    ]
    header += [f"! {text}" for text in summary]
    path.write_text("\n".join(header) + "\n" + body)


def build(out_dir=OUT_DIR):
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    freqs = frequencies()

    # Set conductor loss for the target
    r_skin = solve_skin()
    table = rlgc_table(np.array([1e9, F_NYQUIST]), r_skin)
    print(f"skin resistance {r_skin:.2f} ohm/m at 1 GHz, R_DC {R_DC} ohm/m")
    for key, unit, scale in (("R", "ohm/m", 1), ("L", "nH/m", 1e9), ("G", "S/m", 1), ("C", "pF/m", 1e12)):
        print(f"  {key}: {table[key][0] * scale:.4g} at 1 GHz, {table[key][1] * scale:.4g} {unit} at 5.6 GHz")

    # Build the network
    network = to_network(channel_abcd(freqs, r_skin), freqs, "channel")
    loss = loss_db(np.array([F_NYQUIST]), r_skin)[0]
    print(f"loss at 5.6 GHz: {loss:.3f} dB")

    # Remove the bulk delay and fit
    delay = DELAY_MARGIN * flight_time(freqs, r_skin)
    print(f"bulk delay {delay * 1e12:.2f} ps")
    fitter, passive = fit(delay_free(network, delay))
    order = model_order(fitter.poles)
    error = fit_error(fitter, delay_free(network, delay))
    stable = bool(np.all(np.real(fitter.poles) < 0))
    print(f"fit: {order} poles, max error {error:.2e}, stable {stable}, passive {passive}")
    if not (stable and passive):
        sys.exit("fit is not stable and passive")

    summary = [
        f"Loss at 5.6 GHz {loss:.3f} dB, 40 ohm reference. Bulk delay {delay * 1e12:.3f} ps.",
        f"Fit of {order} poles, largest S-parameter error {error:.2e}, stable and passive.",
    ]
    write_touchstone(out_dir / "channel.s2p", network, summary[:1])
    write_subcircuit(out_dir / "channel.sp", fitter, delay, summary)
    print(f"wrote {out_dir / 'channel.s2p'} and {out_dir / 'channel.sp'}")
    return {"loss_db": loss, "delay": delay, "poles": order, "fit_error": error, "r_skin": r_skin}


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Build the channel Touchstone file and SPICE subcircuit.")
    parser.add_argument("--out", default=str(OUT_DIR), help="output folder")
    build(parser.parse_args().out)
