"""ngspice benches of dalnac: S-parameters, noise figure, two-tone IIP3 and DC power per corner.

Entry points: :func:`run_corner` (one corner -> CornerFigures) and :func:`run_corners` (many,
spread over processes). Decks are rendered from templates/*.j2; one run folder per ngspice run.
"""
from .corner import run_corner, run_corners
from .netlist_prep import NetlistError, prepare_file, prepare_text
from .runner import BenchError
from .two_tone import TranSettings, TwoToneConfig, TwoToneSpec, UndecidedError

__all__ = ["run_corner", "run_corners", "BenchError", "UndecidedError", "NetlistError",
           "prepare_file", "prepare_text", "TranSettings", "TwoToneConfig", "TwoToneSpec"]
