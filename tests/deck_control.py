import subprocess
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def control(bench):
    lines = (BENCHES / bench).read_text().splitlines()
    return "\n".join(lines[lines.index(".control"):lines.index(".endc") + 1])


def run_figures(tmp_path, deck, figures, name="deck.sp"):
    """Run DECK in ngspice and return FIGURES as printed; any error or missing figure raises."""
    path = tmp_path / name
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    log = done.stdout + done.stderr
    found = {}
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in figures:
            found[words[0].strip()] = float(words[1])
    if done.returncode != 0 or "rror" in log or set(found) != set(figures):
        raise RuntimeError(log)
    return found
