"""Layout primitives and analog input-path blocks for IHP SG13G2."""

from . import blocks, prims  # noqa: F401
