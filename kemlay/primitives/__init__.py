# ==============================================================================
# primitives : Kemlay's parameterised cells
# ==============================================================================

from kemlay.primitives.bias_mirror import bias_mirror
from kemlay.primitives.hbt_array import hbt_array

PRIMITIVES = {
    "hbt_array":    hbt_array,
    "bias_mirror":  bias_mirror,
}
