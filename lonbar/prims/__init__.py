from .ratio import RatioError, RatioPlan, ratio_plan
from .tgate import tgate
