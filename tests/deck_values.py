import re
import subprocess


def run_deck(folder, deck):
    """Runs an ngspice deck in batch and returns the figures it printed as "name = number", and its log."""
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    values = {}
    for line in done.stdout.split("\n"):
        match = re.fullmatch(r"(\w+) = ([-+\d.eE]+)", line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values, done.stdout + done.stderr
