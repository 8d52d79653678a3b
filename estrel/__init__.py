"""Estrel: clocked threshold standard cells for SKY130."""
import os
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
# Every build product lies under BUILD.  ESTREL_BUILD names another tree: CI's background
# build of the library (estrel.ci) has one of its own, so it shares no folder with a test.
BUILD = Path(os.environ.get("ESTREL_BUILD") or REPO / "build").resolve()
CELLS = REPO / "cells"
LIB = REPO / "lib"
# the library: its GDS library, LEF and Verilog files are named after it
LIB_NAME = "estrel"
