"""ARITS model run: every case of a params file through rtl/arits_osc_model.sv in Icarus.

run_model(params_path, edges_path, workdir) builds benches/model_sweep.sv with the model into
workdir (iverilog -g2012, when missing or older than its sources), runs it once (vvp -n), and
returns {case: [rising edge times (s)]} from the edges file it wrote. Raises ModelError when
Icarus fails, and when a case of the params file has fewer than EDGES edges.
"""
import os
import subprocess

from arits_reading import ReadingError, read_edges, read_params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "benches", "model_sweep.sv"),
           os.path.join(ROOT, "rtl", "arits_osc_model.sv")]
EDGES = 12  # rising edges the sweep records a case


class ModelError(ReadingError):
    """The model run failed or a case stopped short."""


def run(command, what):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        raise ModelError(f"{what} failed (exit {result.returncode}):\n{tail}")


def build(workdir):
    """The sweep's .vvp in workdir, rebuilt when missing or older than a source."""
    os.makedirs(workdir, exist_ok=True)
    vvp = os.path.join(workdir, "model_sweep.vvp")
    if not os.path.exists(vvp) or os.path.getmtime(vvp) < max(map(os.path.getmtime, SOURCES)):
        run(["iverilog", "-g2012", "-Wall", "-s", "model_sweep", "-o", vvp] + SOURCES, "iverilog")
    return vvp


def run_model(params_path, edges_path, workdir):
    """{case: [rising edge times (s)]} of every case of the params file."""
    cases = [row["case"] for row in read_params(params_path)]
    vvp = build(workdir)
    if os.path.exists(edges_path):
        os.remove(edges_path)
    run(["vvp", "-n", vvp, f"+arits_params={os.path.abspath(params_path)}",
         f"+arits_edges={os.path.abspath(edges_path)}"], "vvp")

    edges = read_edges(edges_path)
    for case in cases:
        if len(edges.get(case, [])) < EDGES:
            raise ModelError(f"case {case}: {len(edges.get(case, []))} edges, {EDGES} expected")
    return edges
