"""ngspice start-up files of the bench runs."""

from pathlib import Path

# One thread a run, since signoff already runs one bench a core
BASE = "set num_threads=1\n"
# The kit's high-Vt PMOS of the standard cells fails ngspice's model check at ss, so every
# deck that holds standard cells skips the check
CELLS = BASE + "set ng_nomodcheck\n"
# On the whole channel KLU gives the same waveforms as Sparse about a third faster. The
# block decks run no faster with it, and ngspice runs no .noise with it.
# HSPICE-compatible parsing expands the kit's subcircuits about eight times faster.
CHANNEL = CELLS + "option klu\nset ngbehavior=hsa\n"


def write(folder, text=BASE):
    """Place a start-up file where ngspice will run."""
    (Path(folder) / ".spiceinit").write_text(text)
