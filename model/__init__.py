# =============================================================================
# __init__.py  phase-domain model of the synthesizer
# =============================================================================

from model.package import PackageError, read_package
from model.filter import LoopFilter
from model.blocks import Blocks, Dtc, Pump, Sampler, Tank
from model.loop import Loop, step_response

__all__ = ["PackageError", "read_package", "LoopFilter", "Blocks", "Dtc", "Pump",
           "Sampler", "Tank", "Loop", "step_response"]
