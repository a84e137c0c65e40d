#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import modelfit  # noqa: E402
from measure import Failure, measure_ac, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
IAVG = "100u"
SWING_START = 4e-9

FIXTURE = """.include {header}
.include {netlist}
.param iavg={iavg}
.include {root}/benches/fixture.sp
xdut vdd 0 vpd pdin ibias outp outn funtia
"""

DECKS = {
    "ac": """funtia differential transimpedance for the model fit
{fixture}vsup vsrc 0 dc {{vdd}} ac 0
ipd vpd pdx dc {{iavg}} ac 1

.control
set num_threads=1
save outp outn
ac dec 40 1k 30g
let vdiff = v(outp) - v(outn)
let zt = mag(vdiff)
let zt_re = real(vdiff)
let zt_im = imag(vdiff)
set wr_vecnames
set wr_singlescale
wrdata ac.txt zt zt_re zt_im
.endc
.end
""",
    "psrr": """funtia supply leak for the model fit
{fixture}vsup vsrc 0 dc {{vdd}} ac 1
ipd vpd pdx dc {{iavg}} ac 0

.control
set num_threads=1
save outp outn
ac dec 40 1k 30g
let vdiff = v(outp) - v(outn)
let leak_re = real(vdiff)
let leak_im = imag(vdiff)
set wr_vecnames
set wr_singlescale
wrdata psrr.txt leak_re leak_im
.endc
.end
""",
    "noise": """funtia input-referred noise for the model fit
{fixture}vsup vsrc 0 {{vdd}}
ipd vpd pdx dc {{iavg}} ac 1

.control
set num_threads=1
noise v(outp, outn) ipd dec 40 1meg 1.75g
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise.txt inoise_spectrum
.endc
.end
""",
    # 1 mA at 250 MHz drives every stage into its limits, with the mean held at iavg
    "swing": """funtia output swing for the model fit
{fixture}vsup vsrc 0 {{vdd}}
ipd vpd pdx dc {{iavg}} sin({{iavg}} 1m 250meg)

.control
set num_threads=1
save outp outn
tran 5p 8n 0 10p
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
set wr_vecnames
set wr_singlescale
wrdata swing.txt vdiff vcm
.endc
.end
""",
}


def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise Failure(f"not run by signoff: {' '.join(missing)} unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise Failure(f"run folder {folder} does not exist")
    return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def simulate(folder, header, netlist, name, iavg):
    fixture = FIXTURE.format(header=header, netlist=netlist, iavg=iavg, root=ROOT)
    deck = folder / f"model_{name}.sp"
    deck.write_text(DECKS[name].format(fixture=fixture))
    log = folder / f"model_{name}.log"
    env = dict(os.environ, ROOT=str(ROOT))
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "error" in text.lower():
        lines = [line for line in text.splitlines() if "error" in line.lower()]
        raise Failure(f"ngspice failed on {deck.name} (exit {result.returncode}): {' / '.join(lines[:3]) or 'see ' + log.name}")


def characterise(folder, header, netlist, iavg=IAVG):
    # transistor runs, then the fits
    for name in DECKS:
        simulate(folder, header, netlist, name, iavg)

    figures = dict(measure_ac(folder))
    f, zt = modelfit.read_complex(folder / "ac.txt", "zt_re", "zt_im")
    params, errors = modelfit.fit_transimpedance(f, zt)

    f, leak = modelfit.read_complex(folder / "psrr.txt", "leak_re", "leak_im")
    leak_params, errors["leak_fit_error_db"] = modelfit.fit_leak(f, leak, params)
    params.update(leak_params)

    table = read_table(folder / "noise.txt", ["frequency", "inoise_spectrum"])
    noise_params, noise_figures = modelfit.fit_noise(table["frequency"], table["inoise_spectrum"])
    params.update(noise_params)
    errors.update(noise_figures)

    table = read_table(folder / "swing.txt", ["time", "vdiff", "vcm"])
    params.update(modelfit.fit_swing(table["time"], table["vdiff"], table["vcm"], SWING_START))

    (folder / "fit.svh").write_text(modelfit.parameter_list(params, "benches/model.py from the transistor runs in this folder"))
    return params, figures, errors


def build(folder, top, overrides=()):
    # one make job and no native tuning, so the binary is the same on every machine
    command = [
        "verilator", "--binary", "--build-jobs", "1", "-Wno-fatal", "-I" + str(folder),
        "--top-module", top, "--Mdir", str(folder / f"obj_{top}"),
        *[f"-G{name}={value}" for name, value in overrides],
        str(MODEL / "funtia.sv"), str(MODEL / f"{top}.sv"),
    ]
    log = folder / f"verilator_{top}.log"
    with log.open("w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise Failure(f"verilator failed to build {top} (exit {result.returncode}), see {log}")
    return folder / f"obj_{top}" / f"V{top}"


def run(folder, binary, name):
    log = folder / f"{name}.log"
    with log.open("w") as out:
        result = subprocess.run([str(binary)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise Failure(f"{binary.name} failed (exit {result.returncode}), see {log}")


def model_bandwidth(folder):
    binary = build(folder, "tones")
    run(folder, binary, "tones")
    table = read_table(folder / "tones.txt", ["frequency", "zt"])
    if np.any(table["zt"] <= 0):
        raise Failure(f"{folder / 'tones.txt'}: model transimpedance not positive")
    ref, bw = modelfit.bandwidth(table["frequency"], table["zt"])
    return ref, bw, 20 * np.log10(read_leak(folder / "leak.txt"))


def read_leak(path):
    # one tone: a header and a single row
    if not path.is_file():
        raise Failure(f"{path}: missing file")
    lines = path.read_text(errors="replace").split("\n")
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) != 2 or rows[0] != ["frequency", "leak"] or len(rows[1]) != 2:
        raise Failure(f"{path}: expected the header 'frequency leak' and one row of two numbers")
    try:
        leak = float(rows[1][1])
    except ValueError:
        raise Failure(f"{path}: not a number: {rows[1][1]!r}") from None
    if not leak > 0:
        raise Failure(f"{path}: model supply leak {leak:g} is not positive")
    return leak


def transistor_leak(folder):
    f, leak = modelfit.read_complex(folder / "psrr.txt", "leak_re", "leak_im")
    return float(np.interp(np.log10(modelfit.F_REF), np.log10(f), 20 * np.log10(np.abs(leak))))


def main():
    try:
        folder, header, netlist = environment()
        params, figures, errors = characterise(folder, header, netlist)
        zt_ref, bw, model_leak = model_bandwidth(folder)
        leak = transistor_leak(folder)
    except Failure as exc:
        print(f"model.py: {exc}", file=sys.stderr)
        return 1

    transistor_bw = figures["bw_ghz"]
    print(f"bw_error_pct = {100 * abs(bw / 1e9 - transistor_bw) / transistor_bw:.4g}")
    print(f"model_bw_ghz = {bw / 1e9:.5g}")
    print(f"bw_ghz = {transistor_bw:.5g}")
    print(f"model_zt_dbohm = {zt_ref:.5g}")
    print(f"zt_dbohm = {figures['zt_dbohm']:.5g}")
    print(f"model_leak_100mhz_db = {model_leak:.4g}")
    print(f"leak_100mhz_db = {leak:.4g}")
    for name, value in errors.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
