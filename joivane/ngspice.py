import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"(?im)^(error|.*\berror:|.*simulation(s)? aborted|.*timestep too small|.*singular matrix|.*no such vector)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PROGRESS = re.compile(rf"Reference value\s*:\s*({NUMBER})")


class SimulationError(RuntimeError):
    """ngspice failed or printed an error."""


def run(deck_text, folder, name, progress=None):
    """Run one deck in batch with one thread and return what ngspice printed.

    progress, if given, is called with each simulated time that ngspice reports while it runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    if progress:
        environment = _showing_progress(environment, folder)
    with subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, env=environment) as child:
        text = "".join(_follow(child.stdout, progress))
    if child.returncode != 0 or ERROR.search(text):
        log.write_text(text)
        found = ERROR.search(text)
        raise SimulationError(f"{deck}: ngspice exit {child.returncode}" + (f", '{found[0].strip()}'" if found else "") + f"; see {log}")
    log.write_text(text)
    return text


def _showing_progress(environment, folder):
    """The same start-up file minus 'set norefvalue', which would hide the simulated time that progress reads."""
    source = Path(environment.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not source.is_file():
        return environment
    kept = [line for line in source.read_text().splitlines() if line.split() != ["set", "norefvalue"]]
    target = Path(folder) / "spiceinit"
    target.mkdir(parents=True, exist_ok=True)
    (target / ".spiceinit").write_text("\n".join(kept) + "\n")
    return environment | {"SPICE_USERINIT_DIR": str(target)}


def _follow(stream, progress):
    """Pass ngspice's output through, reporting the 'Reference value' times that it rewrites in place with CR."""
    pending = ""
    for chunk in iter(lambda: stream.read(256), ""):
        yield chunk
        if progress is None:
            continue
        pending += chunk
        *done, pending = re.split(r"[\r\n]", pending)
        for line in done:
            found = PROGRESS.match(line.strip())
            if found:
                progress(float(found[1]))


def measures(text):
    """Every 'name = number' line that ngspice printed, by lower-case name."""
    return {name.lower(): float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})", text)}


def read_columns(path, count):
    """A wrdata file written with wr_singlescale: time and count columns."""
    import numpy as np
    rows = []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != count + 1:
            raise SimulationError(f"{path}:{number}: {len(words)} columns where {count + 1} were expected")
        rows.append([float(word) for word in words])
    if not rows:
        raise SimulationError(f"{path}: no data")
    return np.array(rows)
