"""Shared plumbing of the independent audit (tests/audit): paths, corners, the audit's
own netlists, and one ngspice run.  No code of the characteriser (scripts/, thickhop/)
is used; only the layout (through tests/audit/extract.tcl) and the kit's models.

Rules of the benches: one thread per ngspice run, one run folder per worker, gmin far
below any reported current, limits by count (steps, iterations), never by seconds.
"""
import os
import re
import subprocess
import zlib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BUILD = os.path.join(ROOT, "build")
AUDIT = os.path.join(BUILD, "audit")
PEX = os.path.join(AUDIT, "pex")
# the same extraction from each cell's paint flattened first (extract.tcl, AUDIT_FLATTEN):
# correct junction areas where several device subcells share a node
PEXFLAT = os.path.join(AUDIT, "pexflat")
# the audit's own extraction of the kit's cells (flattened, extract.tcl from the kit's GDS):
# the references of the sizing report
PEXKIT = os.path.join(AUDIT, "pexkit")
KIT_PREFIX = "sky130_fd_sc_hvl__"


def kit_gds_dir():
    """the kit's thick-oxide cell GDS folder (the anchors beside the project): $KIT_HVL,
    else ../shared/anchors/sky130_fd_sc_hvl/gds beside the clone, else under /work/shared;
    None when none is there"""
    for d in (os.environ.get("KIT_HVL", ""),
              os.path.join(os.path.dirname(ROOT), "shared", "anchors", "sky130_fd_sc_hvl", "gds"),
              "/work/shared/anchors/sky130_fd_sc_hvl/gds"):
        if d and os.path.isdir(d):
            return d
    return None


def kit_twin(cell):
    """the kit's cell of the same name as ours (its GDS path), or None"""
    d = kit_gds_dir()
    p = os.path.join(d, KIT_PREFIX + cell + ".gds") if d else ""
    return p if p and os.path.exists(p) else None


# the kit's combined model library cut to our devices (written once per build by the
# project; bit-identical results to the kit's own file, which loads 9x slower)
MODELS = os.path.join(BUILD, "models", "sky130.lib.spice")
GMIN = 1e-20
# corners of the thick library: name -> (process, temp C, VPWR V, LVPWR V); read from the
# template data (a Tcl dict of plain words), not from any script
def corners():
    with open(os.path.join(ROOT, "templates", "corners.tcl")) as f:
        text = f.read()
    m = re.search(r"thick_lib \[dict create(.*?)\]", text, re.S)
    out = {}
    for name, body in re.findall(r"(\w+) \{([^}]*)\}", m.group(1)):
        p, t, v, vl = body.split()
        out[name] = (p, float(t), float(v), float(vl))
    return out


def nokit():
    """'' when the sky130A kit is there; else the project's one line "nokit: <what is
    missing>", from the project's kit check (.ci/kitcheck.sh, which reads only the
    environment and the file system)"""
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    r = subprocess.run(["bash", os.path.join(root, ".ci", "kitcheck.sh")], capture_output=True, text=True)
    return "" if r.returncode == 0 else (r.stderr.strip().splitlines() or ["nokit: the kit check failed"])[0]


def netlist(lib, top, pex=None):
    """(path, ports) of the audit's own flat extraction of TOP in library LIB
    (thickhop or thickhop_src); tests/audit/extract.sh writes them (PEX, or PEXFLAT
    given as pex)"""
    path = os.path.join(pex or PEX, lib, top + ".spice")
    if not os.path.exists(path):
        raise SystemExit("audit: no netlist %s (run tests/audit/extract.sh)" % path)
    with open(path) as f:
        text = f.read()
    m = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(top), text, re.M | re.I)
    if not m:
        raise SystemExit("audit: no subckt %s in %s" % (top, path))
    return path, m.group(1).split()


def head(title, proc, temp, netlists):
    """deck head: models of one process corner, netlists, temperature, one thread"""
    h = ["* " + title, '.lib "%s" %s' % (MODELS, proc)]
    h += ['.include "%s"' % n for n in netlists]
    h += [".temp %g" % temp, ".option num_threads=1 gmin=%g method=gear" % GMIN]
    return h


def run(deck, folder, name, allow=()):
    """write DECK to FOLDER/NAME.cir, run ngspice in batch mode there; return the log.
    Any ngspice 'Error' line is fatal (ngspice goes on after errors in .control), except
    lines starting with one of ALLOW (e.g. "Error: measure": a measurement that found no
    crossing, which the deck reports through its own sentinel value)."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".cir")
    with open(path, "w") as f:
        f.write(deck if deck.endswith("\n") else deck + "\n")
    out = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    log = out.stdout + out.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    for line in log.splitlines():
        if (line.startswith("Error") or line.startswith("ERROR")) and \
                not any(line.startswith(a) for a in allow):
            raise RuntimeError("audit: ngspice: %s (%s)" % (line.strip(), path))
    return log


def values(log, tag):
    """numbers of every line 'TAG a b c ...' echoed by a deck, as lists of floats"""
    out = []
    for line in log.splitlines():
        w = line.split()
        if w and w[0] == tag:
            out.append([float(x) for x in w[1:]])
    return out


def seed(*parts):
    """a fixed, platform-independent seed from names (sampling is repeatable)"""
    return zlib.crc32("/".join(str(p) for p in parts).encode())
