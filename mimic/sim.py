"""ngspice runs of the command benches"""

import os
import re
import subprocess

from .bench import BenchError, env, progress

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|cannot open|could not find", re.IGNORECASE | re.MULTILINE)


def _spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["set num_threads=1", "set ng_nomodcheck", f"setcs sourcepath = ( $sourcepath '{os.getcwd()}' )"]
    lines += [f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def deck(title, body):
    """A deck with signoff's header and cell netlist, then the bench body."""
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      ".option reltol=1e-4 method=gear", body, ".end", ""])


def run(name, text):
    """Run one deck in the run folder; raise on any ngspice failure."""
    folder = env("SIGNOFF_DIR")
    _spiceinit(folder)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    progress(f"ngspice {name}")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0 or ERRORS.search(output):
        tail = "\n".join(output.splitlines()[-15:])
        raise BenchError(f"ngspice run {name} failed (exit {result.returncode}); see {log}\n{tail}")
    return output
