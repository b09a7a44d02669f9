# ---------------------------------------------------------------------------
# models.py  device models of one corner, cut to the devices used
# ---------------------------------------------------------------------------
import os
import pathlib
import re

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = "libs.tech/combined/sky130.lib.spice"
DEVICE = re.compile(r"\b(sky130_fd_pr__\w+)", re.I)
INCLUDE = re.compile(r"""^\.include\s+["']?([^"'\s]+)["']?\s*$""", re.I)


class ModelError(Exception):
    pass


def library_file(kit="sky130A"):
    path = pathlib.Path(PDK_ROOT) / kit / COMBINED
    if not path.is_file():
        raise ModelError(f"no device models for kit {kit}: {path} is missing")
    return path


def devices(netlists):
    """Kit device names instantiated in some netlists."""
    found = set()
    for netlist in netlists:
        try:
            text = pathlib.Path(netlist).read_text()
        except OSError as error:
            raise ModelError(f"cannot read {netlist}: {error}") from error
        for line in text.splitlines():
            if line[:1].lower() == "x":
                found.update(name.lower() for name in DEVICE.findall(line.split("=")[0]))
    if not found:
        raise ModelError("the netlists instantiate no kit device")
    return found


def statements(path):
    """Lines of a SPICE file with continuations joined, comments dropped."""
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    joined = []
    for line in text.splitlines():
        # an inline comment would swallow the continuations joined after it
        stripped = line.split(";")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def section(path, process):
    """The statements between .lib PROCESS and .endl PROCESS of a library."""
    lines = statements(path)
    start = [index for index, line in enumerate(lines) if re.match(rf"\.lib\s+{re.escape(process)}\s*$", line, re.I)]
    if len(start) != 1:
        raise ModelError(f"{path}: no single section {process}")
    for index in range(start[0] + 1, len(lines)):
        if re.match(r"\.endl\b", lines[index], re.I):
            return lines[start[0] + 1:index]
    raise ModelError(f"{path}: section {process} has no .endl")


def trimmed(kit, process, wanted):
    """Every parameter, option and function of a corner's section, and only
    the subcircuits and models of the wanted devices."""
    root = library_file(kit)
    kept, found, seen = [], set(), set()

    def walk(lines, folder):
        block = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if block is not None:
                if block:
                    kept.append(line)
                if keyword == ".ends":
                    block = None
                continue
            if keyword == ".include":
                match = INCLUDE.match(line)
                if not match:
                    raise ModelError(f"cannot read the include '{line}'")
                path = (folder / match.group(1)).resolve()
                if path not in seen:
                    seen.add(path)
                    walk(statements(path), path.parent)
            elif keyword == ".subckt":
                block = words[1].lower() in wanted
                if block:
                    found.add(words[1].lower())
                    kept.append(line)
            elif keyword == ".model":
                if words[1].lower().split(".")[0] in wanted:
                    found.add(words[1].lower().split(".")[0])
                    kept.append(line)
            elif keyword in (".param", ".option", ".options", ".func"):
                kept.append(line)
            elif keyword not in (".lib", ".endl", ".end"):
                raise ModelError(f"unexpected statement in the models: {line[:60]}")

    walk(section(root, process), root.parent)
    missing = sorted(set(wanted) - found)
    if missing:
        raise ModelError(f"section {process} of {root} has no model of {', '.join(missing)}")
    return kept


def write(kit, process, netlists, path):
    """A models file of one section that loads only the devices of some netlists."""
    lines = trimmed(kit, process, devices(netlists))
    header = [f"* {pathlib.Path(path).name}  written by python/ocftl/models.py; do not edit",
              f"* {kit} {COMBINED} section {process}, the subcircuits of the devices used only"]
    pathlib.Path(path).write_text("\n".join(header + lines) + "\n")
    return path

