"""Decks of the model's block runs, built from a template, the signoff header and the cells netlist, and run in ngspice."""

import re
import subprocess
from pathlib import Path

from measure import rawfile, waveform

from .pump import ModelError

ROOT = Path(__file__).resolve().parent.parent
KIT = re.compile(r"\$PDK_ROOT|/ihp-sg13g2/")
FILL = re.compile(r"@(\w+)@")
# A transient operating point fails the run as well, because the sense runs read the divider ratio at the
# operating point and a latch started from one may be left metastable.
ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open|Too (few|many) parameters|Undefined parameter|"
                    r"doAnalyses:|singular matrix|[Gg]min stepping failed|source stepping failed|Transient op started")


class SpiceError(Exception):
    pass


# Every way in which a run or its measurement can fail, for the bench's one handler.
FAILURES = (SpiceError, rawfile.RawError, waveform.MeasureError, ModelError)


def header_text(header):
    """The signoff header, given as its text or as the path of its file."""
    if not isinstance(header, str) or not header.strip():
        raise SpiceError("the header is empty")
    if "\n" in header.strip():
        text = header
    else:
        path = Path(header.strip())
        if not path.is_file():
            raise SpiceError(f"{path}: no such header file")
        text = path.read_text()
    if not re.search(r"(?mi)^\.(lib|include)\s", text):
        raise SpiceError("the header loads no models")
    return text if text.endswith("\n") else text + "\n"


def cells_of(netlist):
    """Names of the subcircuits that the cells netlist defines."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"{netlist}: no such cells netlist")
    names = set(re.findall(r"(?mi)^\.subckt\s+(\S+)", netlist.read_text()))
    if not names:
        raise SpiceError(f"{netlist}: defines no subcircuit")
    return {name.lower() for name in names}


def _inlined(path, cells, seen=()):
    path = Path(path).resolve()
    if not path.is_file():
        raise SpiceError(f"{path}: no such file to include")
    if path in seen:
        raise SpiceError(f"{path} includes itself")
    text = path.read_text()
    defined = {name.lower() for name in re.findall(r"(?mi)^\.subckt\s+(\S+)", text)}
    # A file whose every cell comes with the netlist is left out, so the extracted core replaces its schematic.
    if defined and defined <= cells:
        return []
    lines = []
    for line in text.split("\n"):
        include = re.match(r"""(?i)\s*\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if include and KIT.search(include[1]):
            continue
        if include:
            lines += _inlined(path.parent / include[1], cells, (*seen, path))
        elif re.match(r"(?i)\s*\.end\s*$", line):
            continue
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def deck(template, header, netlist, fills):
    """The template's body with its includes read in and every @name@ filled, under the header and the cells."""
    template = Path(template)
    if not template.is_file():
        raise SpiceError(f"{template}: no such template")
    cells = cells_of(netlist)
    title, *body = template.read_text().split("\n")
    text = "\n".join(_inlined_body(body, template.parent, cells))
    wanted = set(FILL.findall(text))
    if wanted != set(fills):
        raise SpiceError(f"{template.name}: the template fills {sorted(wanted)}, the run gives {sorted(fills)}")
    text = FILL.sub(lambda match: str(fills[match[1]]), text)
    return f"{title}\n{header_text(header)}.include \"{Path(netlist).resolve()}\"\n{text}\n.end\n"


def _inlined_body(lines, folder, cells):
    out = []
    for line in lines:
        include = re.match(r"""(?i)\s*\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if include and KIT.search(include[1]):
            continue
        if include:
            out += _inlined(folder / include[1], cells)
        elif not re.match(r"(?i)\s*\.end\s*$", line):
            out.append(line)
    return out


def check_log(log, returncode, folder):
    found = ERRORS.search(log)
    if returncode != 0 or found:
        why = found[0].strip() if found else f"exit code {returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {why}")


def run(folder, text, raw):
    """Run one deck in its own folder and read the raw file that it writes; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / raw).unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    check_log(log, done.returncode, folder)
    try:
        return rawfile.read(folder / raw)
    except rawfile.RawError as error:
        raise SpiceError(str(error)) from None


def pwl(corners):
    """A PWL list from (time, value) pairs whose times rise."""
    times = [time for time, _ in corners]
    if len(corners) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SpiceError("PWL times must rise")
    return " ".join(f"{time:.12g} {value:.6g}" for time, value in corners)
