#!/usr/bin/env python3
"""Noise parameters of Q1 against emitter count at 6 mA, and of the built core."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from iselna.noise import NoiseError, fit_noise_parameters, noise_factor  # noqa: E402

FREQUENCY = 24e9
CURRENT = 6e-3
VCE = 0.6
SOURCES = [(r, x) for r in (25, 50, 100) for x in (0, 40, 80, 120)]
SWEEP = [(8, 1), (8, 2), (6, 3), (5, 4), (10, 2), (7, 3), (8, 3), (6, 4), (8, 4)]

# The emitter is held at 6 mA by an ideal source, and a first run finds the
# base voltage that puts it at ground, so Vce is set by the collector source.
BARE = """* emitter current bias
vbase bb 0 {base}
lchoke bb b 1u
{devices}
ibias e vneg {current}
vneg vneg 0 -2
cbypass e 0 1
vcollector cc 0 {vce}
rcollector c cc 50 noisy=0
"""

# The built core with its emitter grounded for AC and its own divider on vcas.
CORE = """* built core
vbase bb 0 {base}
lchoke bb b 1u
xcore b e c mid vcas vcc 0 iselna_cascode
ibias e vneg {current}
vneg vneg 0 -2
cbypass e 0 1
vcc vcc 0 {vdd}
lload vcc c 1u
cload c cc 1
rcollector cc 0 50 noisy=0
"""

DECK = """noise parameters
.include {header}
.include {netlist}
{circuit}
vsource s 0 dc 0 ac 1
rsource s s2 50 noisy=0
lsource s2 s3 1e-15
csource s3 b 1
.option num_threads=1
.control
op
echo emitter $&v(e)
{sweep}.endc
.end
"""

SWEEP_LINES = """foreach r {resistances}
  foreach x {reactances}
    alter rsource r=$r
    let lvalue = $x / (2 * 3.14159265358979 * {frequency}) + 1e-15
    alter lsource = lvalue
    noise v(c) vsource lin 1 {frequency} {frequency}
    let vin = inoise_spectrum
    echo point $r $x $&vin
    destroy all
  end
end
"""


def simulate(name, circuit, sweep=True):
    """Operating point, then (with sweep) the noise at every source impedance."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    resistances = sorted({r for r, _ in SOURCES})
    reactances = sorted({x for _, x in SOURCES})
    lines = SWEEP_LINES.format(frequency=FREQUENCY, resistances=" ".join(map(str, resistances)),
                               reactances=" ".join(map(str, reactances))) if sweep else ""
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       circuit=circuit, sweep=lines)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    lines = [line.split() for line in result.stdout.splitlines()]
    emitter = [float(line[1]) for line in lines if line[:1] == ["emitter"]]
    points = [tuple(map(float, line[1:4])) for line in lines if line[:1] == ["point"]]
    expected = len(SOURCES) if sweep else 0
    if result.returncode != 0 or len(emitter) != 1 or len(points) != expected:
        raise RuntimeError(f"{name}: ngspice failed or printed {len(points)} of "
                           f"{expected} points, see {folder / (name + '.log')}")
    return emitter[0], points


def fit(points):
    resistance, reactance, vin = np.array(points).T
    return fit_noise_parameters(1 / (resistance + 1j * reactance),
                                noise_factor(vin, rs=resistance))


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"{'emitters':>8} {'devices':>10} {'NFmin dB':>9} {'Ropt ohm':>9} "
          f"{'Xopt ohm':>9} {'Rn ohm':>7}")
    for nx, count in SWEEP:
        devices = "\n".join(f"xq{k} c b e 0 npn13G2 Nx={nx}" for k in range(count))
        emitter, _ = simulate("probe", BARE.format(devices=devices, current=CURRENT,
                                                   base=0, vce=VCE), sweep=False)
        _, points = simulate(f"q1_{count}x{nx}", BARE.format(
            devices=devices, current=CURRENT, base=-emitter, vce=VCE))
        result = fit(points)
        z = result["z_opt"]
        print(f"{nx * count:>8} {f'{count} x Nx={nx}':>10} {result['nf_min_db']:>9.3f} "
              f"{z.real:>9.1f} {z.imag:>9.1f} {result['rn']:>7.1f}")

    emitter, _ = simulate("probe", CORE.format(current=CURRENT, vdd=vdd, base=0), sweep=False)
    _, points = simulate("core", CORE.format(current=CURRENT, vdd=vdd, base=-emitter))
    result = fit(points)
    print(f"nfmin_db = {result['nf_min_db']:.4g}")
    print(f"ropt_ohm = {result['z_opt'].real:.4g}")
    print(f"xopt_ohm = {result['z_opt'].imag:.4g}")
    print(f"rn_ohm = {result['rn']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, RuntimeError, NoiseError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
