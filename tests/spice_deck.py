# ---------------------------------------------------------------------------
# spice_deck.py  one ngspice batch run of a test's own deck
# ---------------------------------------------------------------------------
import pathlib
import re
import subprocess


def run_batch(folder, name, deck, timeout=600):
    """Write deck to folder/name, run ngspice -b on it there with one thread,
    keep its output beside it (the deck's stem, .log), and return each
    "name = number" that it printed, by lower-case name. A run that exits
    non-zero or prints a line starting with "error" fails."""
    folder = pathlib.Path(folder)
    (folder / name).write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    output = run.stdout + run.stderr
    (folder / f"{pathlib.Path(name).stem}.log").write_text(output)
    assert run.returncode == 0, output[-2000:]
    assert not re.search(r"^\s*error", output, re.M | re.I), output[-2000:]
    return {key.lower(): float(value) for key, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", output, re.M)}
