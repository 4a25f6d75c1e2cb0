#!/usr/bin/env python3
# Channel ladder builder

import argparse
import pathlib
import sys

import numpy as np
import skrf

# Channel definition
ROUTES = {
    "long": {"loss_db": 6.0, "delay": 400e-12},
    "short": {"loss_db": 3.0, "delay": 150e-12},
}
Z0 = 50.0
F_NYQUIST = 6e9
ADJACENT_LM = 0.10
ADJACENT_CM = 0.06
FAR_SHARE = 0.25

# Loss models
# The skin term crosses Rdc at 10 MHz. The dielectric follows a wideband Debye
# model from 100 MHz to 100 GHz, which keeps the loss tangent flat across the
# band and the line causal.
SKIN_CORNER = 10e6
DEBYE_LOW = 100e6
DEBYE_HIGH = 100e9

# Ladder
# A lumped section of delay d has a phase error near (2 pi f d)^3 / 24. At
# 2.5 ps a section this stays near 10 degrees at 20 GHz over the long route.
# The loss networks are lumped to save equations: skin once every eight
# sections and Debye branches once every four, placed between the skin lumps.
# The Debye lumps carry a fifth to a quarter of the capacitance, so their
# periodic reflection must stay well above 20 GHz.
SECTION_DELAY = 2.5e-12
SKIN_GROUP = 8
DEBYE_GROUP = 4
SKIN_POLES = np.geomspace(30e6, 100e9, 5)
DEBYE_POLES = np.geomspace(200e6, 40e9, 4)

# Pulse reference
# The 20 ps edges keep the test pulse inside the band the ladder is built for.
PULSE_WIDTH = 83.33e-12
PULSE_EDGE = 20e-12
PULSE_START = 20e-12
REFERENCE_STEP = 0.5e-12
REFERENCE_POINTS = 16384
REFERENCE_SPAN = 3e-9

# Line names, and the driven and coupled line of each test
LINES = {"dq": ("a", "v", "b"), "dqs": ("t", "c")}
THROUGH = {"dq": (1, 0), "dqs": (0, 1)}


def coupling(count):
    """Self-normalised inductance and Maxwell capacitance matrices."""
    inductance = np.eye(count)
    capacitance = np.eye(count)
    for i in range(count):
        for j in range(count):
            if abs(i - j) == 1:
                inductance[i, j] = ADJACENT_LM
                capacitance[i, j] = -ADJACENT_CM
            elif abs(i - j) == 2:
                inductance[i, j] = ADJACENT_LM * FAR_SHARE
                capacitance[i, j] = -ADJACENT_CM * FAR_SHARE
    return inductance, capacitance


def debye_shape(f):
    """Wideband Debye dispersion, 1 at DC falling to 0 far above DEBYE_HIGH."""
    w = 2j * np.pi * f
    return np.log((2 * np.pi * DEBYE_HIGH + w) / (2 * np.pi * DEBYE_LOW + w)) / np.log(DEBYE_HIGH / DEBYE_LOW)


class Line:
    """RLGC of one route, as totals over its whole length."""

    def __init__(self, count, loss_scale, delay_scale, route):
        delay = route["delay"] * delay_scale
        self.count = count
        self.inductance = Z0 * delay
        self.capacitance = delay / Z0
        self.lmatrix, self.cmatrix = coupling(count)

        # split the Nyquist loss between skin and dielectric
        half = route["loss_db"] / 2 / 8.686 * loss_scale
        self.rs = 2 * Z0 * half / (np.sqrt(F_NYQUIST) + np.sqrt(SKIN_CORNER))
        self.rdc = self.rs * np.sqrt(SKIN_CORNER)
        self.tan_delta = half / (np.pi * F_NYQUIST * route["delay"])

        # scale the dispersion so that C and tan(delta) hold at 6 GHz
        shape = debye_shape(F_NYQUIST)
        self.debye_step = self.tan_delta / -shape.imag
        self.debye_base = 1 - self.debye_step * shape.real

    def ground_share(self):
        return self.cmatrix.sum(axis=1)

    def skin(self, f):
        return self.rdc + self.rs * (1 + 1j) * np.sqrt(f)

    def dielectric(self, f):
        return self.debye_base + self.debye_step * debye_shape(f)

    def zy(self, f):
        """Series impedance and shunt admittance matrices at one frequency."""
        w = 2 * np.pi * f
        z = np.eye(self.count) * self.skin(f) + 1j * w * self.inductance * self.lmatrix
        mutual = self.cmatrix - np.diag(self.ground_share())
        ground = np.diag(self.ground_share()) * self.dielectric(f)
        y = 1j * w * self.capacitance * (mutual + ground)
        return z, y


def scattering(p, q):
    """Port S-matrix from port voltages P w and inward currents Q w."""
    return (p - Z0 * q) @ np.linalg.inv(p + Z0 * q)


def line_s(line, f):
    """Exact multiconductor S-matrix of the distributed line."""
    z, y = line.zy(f)
    gamma2, t = np.linalg.eig(y @ z)
    gamma = np.sqrt(gamma2)
    gamma = np.where(gamma.real < 0, -gamma, gamma)
    m = np.linalg.solve(y, t * gamma)
    decay = np.diag(np.exp(-gamma))
    p = np.block([[m, m @ decay], [m @ decay, m]])
    q = np.block([[t, -t @ decay], [-t @ decay, t]])
    return scattering(p, q)


def layout(sections):
    """Walk the ladder from the near end: shunt nodes, skin lumps and inductors."""
    lump = SKIN_GROUP / sections
    steps = []
    for k in range(sections + 1):
        share = 0.5 / sections if k in (0, sections) else 1 / sections
        debye = DEBYE_GROUP / sections if k % DEBYE_GROUP == DEBYE_GROUP // 2 else 0.0
        steps.append(("shunt", k, share, debye))
        if k == sections:
            break
        if k % SKIN_GROUP == 0:
            steps.append(("skin", k, lump / 2 if k == 0 else lump))
        steps.append(("inductor", k, 1 / sections))
        if k == sections - 1:
            steps.append(("skin", sections, lump / 2))
    return steps


def ladder_s(line, f, sections, skin_fit, debye_fit):
    """S-matrix of the lumped ladder exactly as the netlist builds it."""
    n = line.count
    s = 2j * np.pi * f
    skin = skin_fit[0] + sum(r * s / (2 * np.pi * p + s) for r, p in zip(skin_fit[1:], SKIN_POLES))
    debye = sum(c / (1 + s / (2 * np.pi * p)) for c, p in zip(debye_fit[1:], DEBYE_POLES))
    ground = np.diag(line.ground_share())
    plain = s * line.capacitance * (line.cmatrix - ground + ground * debye_fit[0])
    unit = np.eye(n)
    zero = np.zeros((n, n))
    chain = np.eye(2 * n)
    for step in layout(sections):
        if step[0] == "shunt":
            y = plain * step[2] + s * line.capacitance * ground * debye * step[3]
            chain = np.block([[unit, zero], [-y, unit]]) @ chain
        else:
            z = unit * skin * step[2] if step[0] == "skin" else s * line.inductance * line.lmatrix * step[2]
            chain = np.block([[unit, -z], [zero, unit]]) @ chain
    p = np.block([[unit, zero], [chain[:n, :n], chain[:n, n:]]])
    q = np.block([[zero, unit], [-chain[n:, :n], -chain[n:, n:]]])
    return scattering(p, q)


def phase_delay(line, port_in, port_out, f_end):
    freqs = np.linspace(f_end / 400, f_end, 400)
    phase = np.unwrap([np.angle(line_s(line, f)[port_out, port_in]) for f in freqs])
    return -phase[-1] / (2 * np.pi * f_end)


def fit_route(route):
    """Find the loss and delay scales that give the defined victim loss and delay."""
    n = 3
    victim = 1
    loss_scale, delay_scale = 1.0, 1.0
    for _ in range(8):
        line = Line(n, loss_scale, delay_scale, route)
        s21 = line_s(line, F_NYQUIST)[n + victim, victim]
        loss = -20 * np.log10(abs(s21))
        delay = phase_delay(line, victim, n + victim, F_NYQUIST)
        loss_scale *= route["loss_db"] / loss
        delay_scale *= route["delay"] / delay
    return loss_scale, delay_scale


def fit_skin(line):
    """Fit parallel R-L pairs behind Rdc to Rdc + Rs (1 + j) sqrt(f)."""

    # start at 100 MHz, because below it the ideal internal inductance grows without bound
    f = np.geomspace(100e6, 40e9, 300)
    s = 2j * np.pi * f
    target = line.skin(f) - line.rdc
    columns = np.array([s / (2 * np.pi * p + s) for p in SKIN_POLES]).T
    weight = 1 / np.abs(line.skin(f))
    rows = columns * weight[:, None]
    values = target * weight
    solution = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                               np.concatenate([values.real, values.imag]), rcond=None)[0]
    if np.any(solution <= 0):
        sys.exit("build_channels: skin fit gave a negative resistor")
    return np.concatenate([[line.rdc], solution])


def fit_debye(line):
    """Fit series R-C branches beside a plain capacitor to the Debye dispersion."""
    f = np.geomspace(100e6, 25e9, 300)
    target = line.dielectric(f)
    columns = np.array([np.ones_like(f)] + [1 / (1 + 1j * f / p) for p in DEBYE_POLES]).T
    weight = np.ones_like(f) / np.abs(target.imag)

    # weight the loss term above the small change of capacitance
    rows = columns * weight[:, None]
    values = target * weight
    solution = np.linalg.lstsq(np.vstack([0.3 * rows.real, rows.imag]),
                               np.concatenate([0.3 * values.real, values.imag]), rcond=None)[0]
    if np.any(solution <= 0):
        sys.exit("build_channels: dielectric fit gave a negative capacitor")
    return solution


def netlist(name, names, line, sections, skin_fit, debye_fit):
    """Write the ladder as one subcircuit."""
    count = len(names)
    near = ["n" + x for x in names]
    far = ["f" + x for x in names]
    out = [f"* {name}",
           "* Generated by tools/channels/build_channels.py. Do not edit.",
           f".subckt {name} {' '.join(near + far)} ref"]

    def node(x, k):
        if k == 0:
            return "n" + x
        if k == sections:
            return "f" + x
        return f"{x}{k}"

    ground = line.ground_share() * line.capacitance
    here = {x: node(x, 0) for x in names}
    for step in layout(sections):
        kind, k, share = step[0], step[1], step[2]

        # node capacitance, Debye branches and mutual capacitance
        if kind == "shunt":
            for i, x in enumerate(names):
                out.append(f"C{x}{k} {here[x]} ref {ground[i] * share * debye_fit[0]:.6g}")
                for j, pole in enumerate(DEBYE_POLES if step[3] else []):
                    cd = ground[i] * step[3] * debye_fit[j + 1]
                    out.append(f"R{x}{k}d{j} {here[x]} {x}{k}d{j} {1 / (2 * np.pi * pole * cd):.6g}")
                    out.append(f"C{x}{k}d{j} {x}{k}d{j} ref {cd:.6g}")
            for i in range(count):
                for j in range(i + 1, count):
                    cm = -line.cmatrix[i, j] * line.capacitance * share
                    out.append(f"C{names[i]}{names[j]}{k} {here[names[i]]} {here[names[j]]} {cm:.6g}")

        # skin lump, Rdc then parallel R-L pairs
        elif kind == "skin":
            for x in names:
                chain = [here[x]] + [f"{x}{k}s{j}" for j in range(len(SKIN_POLES) + 1)]
                out.append(f"R{x}{k}s {chain[0]} {chain[1]} {skin_fit[0] * share:.6g}")
                for j, pole in enumerate(SKIN_POLES):
                    r = skin_fit[j + 1] * share
                    out.append(f"R{x}{k}s{j} {chain[j + 1]} {chain[j + 2]} {r:.6g}")
                    out.append(f"L{x}{k}s{j} {chain[j + 1]} {chain[j + 2]} {r / (2 * np.pi * pole):.6g}")
                here[x] = chain[-1]

                # end the last lump on the far port
                if k == sections:
                    out[-2] = out[-2].replace(f" {chain[-1]} ", f" {node(x, k)} ")
                    out[-1] = out[-1].replace(f" {chain[-1]} ", f" {node(x, k)} ")
                    here[x] = node(x, k)

        # coupled outer inductance
        else:
            for x in names:
                target = node(x, k + 1) if k + 1 < sections else f"{x}{sections}e"
                out.append(f"L{x}{k} {here[x]} {target} {line.inductance * share:.6g}")
                here[x] = target
            for i in range(count):
                for j in range(i + 1, count):
                    out.append(f"K{names[i]}{names[j]}{k} L{names[i]}{k} L{names[j]}{k} {line.lmatrix[i, j]:.6g}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def pulse_source():
    """The test pulse as an ngspice source, 1 V into a 50 ohm source resistor."""
    top = PULSE_WIDTH - PULSE_EDGE
    return (f"PULSE(0 1 {PULSE_START * 1e12:g}p {PULSE_EDGE * 1e12:g}p {PULSE_EDGE * 1e12:g}p "
            f"{top * 1e12:g}p 20n)")


def pulse_reference(line, drive, sense):
    """Far-end response to the test pulse from an FFT of the exact S-matrix."""
    n = line.count
    f = np.fft.rfftfreq(REFERENCE_POINTS, REFERENCE_STEP)
    f[0] = 1e3
    top = PULSE_WIDTH - PULSE_EDGE
    centre = PULSE_START + PULSE_EDGE + top / 2
    spectrum = PULSE_WIDTH * np.sinc(f * PULSE_WIDTH) * np.sinc(f * PULSE_EDGE) * np.exp(-2j * np.pi * f * centre)
    transfer = np.zeros(len(f), complex)

    # leave the bins far above the ladder's band at zero
    for k, freq in enumerate(f):
        if freq > 400e9:
            break
        transfer[k] = line_s(line, freq)[n + sense, drive] / 2
    response = np.fft.irfft(transfer * spectrum, REFERENCE_POINTS) / REFERENCE_STEP
    time = np.arange(REFERENCE_POINTS) * REFERENCE_STEP
    keep = time <= REFERENCE_SPAN
    return time[keep], response[keep]


def touchstone(line, name, folder):
    """Write the exact S-matrix up to 20 GHz beside the ladder."""
    frequency = skrf.Frequency(20, 20000, 1000, unit="MHz")
    s = np.array([line_s(line, f) for f in frequency.f])
    skrf.Network(frequency=frequency, s=s, z0=Z0, name=name).write_touchstone(
        filename=name, dir=str(folder), skrf_comment=False)


def main():
    parser = argparse.ArgumentParser(description="Write the channel ladders as ngspice subcircuits.")
    parser.add_argument("folder", type=pathlib.Path)
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)

    for route_name, route in ROUTES.items():
        loss_scale, delay_scale = fit_route(route)
        sections = SKIN_GROUP * int(np.ceil(route["delay"] / (SECTION_DELAY * SKIN_GROUP) - 1e-6))
        print(f"build_channels: {route_name} route, {sections} sections, "
              f"loss scale {loss_scale:.4f}, delay scale {delay_scale:.4f}", file=sys.stderr)

        for kind, names in LINES.items():
            name = f"chan_{route_name}_{kind}"
            line = Line(len(names), loss_scale, delay_scale, route)
            skin_fit = fit_skin(line)
            debye_fit = fit_debye(line)
            drive, coupled = THROUGH[kind]
            count = len(names)

            # write the ladder
            (args.folder / f"{name}.sp").write_text(netlist(name, names, line, sections, skin_fit, debye_fit))

            # report the fitted line and its loss, exact and as a ladder
            exact = line_s(line, F_NYQUIST)[count + drive, drive]
            exact_delay = phase_delay(line, drive, count + drive, F_NYQUIST)
            ladder = ladder_s(line, F_NYQUIST, sections, skin_fit, debye_fit)[count + drive, drive]
            print(f"build_channels: {name}: L {line.inductance:.4e} H, C {line.capacitance:.4e} F, "
                  f"Rdc {line.rdc:.4g} ohm, Rs {line.rs:.4e} ohm/sqrt(Hz), tan(delta) {line.tan_delta:.4f}, "
                  f"loss at 6 GHz {-20 * np.log10(abs(exact)):.3f} dB exact, "
                  f"{-20 * np.log10(abs(ladder)):.3f} dB ladder", file=sys.stderr)

            # write the pulse reference, through and coupled
            time, through = pulse_reference(line, drive, drive)
            time, crosstalk = pulse_reference(line, coupled, drive)
            with open(args.folder / f"{name}.pulse", "w") as reference:
                reference.write(f"# {name} far-end pulse response: time, through, coupled\n")
                reference.write(f"# source {pulse_source()}\n")
                reference.write(f"# exact {-20 * np.log10(abs(exact)):.4f} dB {exact_delay * 1e12:.2f} ps at 6 GHz\n")
                for row in zip(time, through, crosstalk):
                    reference.write(f"{row[0]:.6e} {row[1]:.6e} {row[2]:.6e}\n")

            # write the exact S-parameters
            touchstone(line, name, args.folder)


if __name__ == "__main__":
    main()
