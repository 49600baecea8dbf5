import re
import subprocess
from pathlib import Path

ERROR_LINE = re.compile(r"\s*error", re.I)


def run_deck(deck, log):
    """ngspice on a deck, in the deck's folder, with its output kept in log. Raises RuntimeError
    when ngspice exits non-zero or prints an error line, because a failed measure or a missing
    model can leave the exit status at 0."""
    deck = Path(deck)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True)
    output = run.stdout + run.stderr
    Path(log).write_text(output)
    errors = [line for line in output.splitlines() if ERROR_LINE.match(line)]
    if run.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck.name} (exit {run.returncode}): {errors[:3]}")
    return output
