from .tchannel import tchannel
from .nonoverlap import nonoverlap
from .apad import PadSize, apad
