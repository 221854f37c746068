from .tchannel import tchannel
from .nonoverlap import nonoverlap
from .apad import PadSize, apad
from .select import select
from .vcm_ref import vcm_ref
from .amux import Clock, amux
