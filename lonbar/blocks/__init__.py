from .tchannel import tchannel
from .nonoverlap import nonoverlap
