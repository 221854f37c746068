from .ratio import RatioError, RatioPlan, ratio_plan
from .tgate import tgate
from .cap_ratio import CAP_RATIO3_UNIT_UM, CAP_RATIO45_UNIT_UM, cap_ratio
from .logic import inverter, nand, nor
