"""Regora: sizes, draws and signs off differential ring VCOs on IHP SG13G2 at 1.2 V."""
import os

# numpy picks its exp, log and power loops by the processor. Its AVX-512 loops (X86_V4) round
# some results differently in the last place from its AVX2 loops, and the search turns such a
# difference into another design: on a machine with AVX-512, seed 1 of specs/vco.yaml gave a
# design of 1.181 mA in place of the committed 1.123 mA. With X86_V4 off the same machine runs
# the AVX2 loops and wrote the committed file byte for byte. numpy reads this when it is first
# imported, so regora must be imported before numpy (search.size() stops otherwise).
os.environ.setdefault("NPY_DISABLE_CPU_FEATURES", "X86_V4")

__version__ = "0.1.0"
