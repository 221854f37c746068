from .tchannel import tchannel
