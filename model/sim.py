# ------------------------------------------------------------------------------
# sim.py    Icarus and Verilator runs of the channel model
# ------------------------------------------------------------------------------

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "straw_fe_model.sv"
SIMULATORS = ("icarus", "verilator")


class SimError(RuntimeError):
    pass


def _run(command, cwd, timeout):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0:
        raise SimError(f"{command[0]} exited with {result.returncode}:\n"
                       f"{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result.stdout


def build(simulator, top, sources, workdir, timeout=600):
    """Compile the sources with top as the top module; return the command that runs it."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sources = [str(pathlib.Path(s).resolve()) for s in sources]
    if simulator == "icarus":
        image = workdir / f"{top}.vvp"
        _run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + sources, workdir, timeout)
        return ["vvp", "-n", str(image)]
    if simulator == "verilator":
        objdir = workdir / f"{top}_obj"
        # one job, so that parallel bench runs share the cores fairly
        _run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "1",
              "--Mdir", str(objdir), "-o", top, "--top-module", top] + sources, workdir, timeout)
        return [str(objdir / top)]
    raise SimError(f"unknown simulator {simulator}")


def run(command, plusargs, workdir, timeout=3600):
    """Run a built model with +key=value arguments; return its standard output."""
    args = [f"+{key}={value}" for key, value in plusargs.items()]
    return _run(command + args, workdir, timeout)


def read_hits_output(path):
    """Parse the output of hits.sv into hits (dicts), rises and falls (ns)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimError(f"no model output {path}")
    hits, rises, falls = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if fields and fields[0] == "hit" and len(fields) == 7:
                hits.append({"index": int(fields[1]), "time": float(fields[2]),
                             "charge": float(fields[3]), "low_gain": int(fields[4]),
                             "code": int(fields[5]), "peak": float(fields[6])})
                continue
            if fields and fields[0] in ("rise", "fall") and len(fields) == 2:
                (rises if fields[0] == "rise" else falls).append(float(fields[1]))
                continue
        except ValueError:
            pass
        raise SimError(f"{path}:{number}: unreadable line {line!r}")
    if not hits:
        raise SimError(f"{path}: no hit")
    if [h["index"] for h in hits] != list(range(len(hits))):
        raise SimError(f"{path}: hits missing or out of order")
    return hits, rises, falls


def write_hits(path, hits):
    """Write a hit list of (time ns, charge fC, low_gain, code) for hits.sv."""
    lines = ["# time_ns charge_fC low_gain code"]
    lines += [f"{t:.4f} {q:.6g} {int(lg)} {int(code)}" for t, q, lg, code in hits]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def model_hits(simulator, params, hits, workdir, threshold=0.020, wave=None, command=None):
    """Run hits.sv on a hit list; return (hits, rises, falls) of the model."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if command is None:
        command = build(simulator, "hits", [MODEL, ROOT / "model" / "hits.sv"],
                        workdir / simulator)
    hit_file = workdir / f"hits_{simulator}.txt"
    out_file = workdir / f"model_{simulator}.txt"
    write_hits(hit_file, hits)
    if out_file.exists():
        out_file.unlink()
    plusargs = {"params": pathlib.Path(params).resolve(), "hits": hit_file, "out": out_file,
                "threshold": f"{threshold:.6g}"}
    if wave is not None:
        plusargs["wave"] = pathlib.Path(wave).resolve()
    run(command, plusargs, workdir)
    return read_hits_output(out_file)
