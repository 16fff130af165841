"""ngspice start-up files of the bench runs."""

from pathlib import Path

# One thread a run, since signoff already runs one bench a core
BASE = "set num_threads=1\n"
# On the whole channel KLU gives the same waveforms as Sparse about a third faster. The
# block decks run no faster with it, and ngspice runs no .noise with it.
# HSPICE-compatible parsing expands the kit's subcircuits about eight times faster.
CHANNEL = BASE + "option klu\nset ng_nomodcheck\nset ngbehavior=hsa\n"
DAC = BASE + "set ng_nomodcheck\n"


def write(folder, text=BASE):
    """Place a start-up file where ngspice will run."""
    (Path(folder) / ".spiceinit").write_text(text)
