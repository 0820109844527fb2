import math

from .c import value
