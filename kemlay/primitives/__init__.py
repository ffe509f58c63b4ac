# ==============================================================================
# primitives : Kemlay's parameterised cells
# ==============================================================================

from kemlay.primitives.bias_mirror import bias_mirror
from kemlay.primitives.capacitor_array import capacitor_array
from kemlay.primitives.hbt_array import hbt_array
from kemlay.primitives.resistor_array import resistor_array

PRIMITIVES = {
    "hbt_array":        hbt_array,
    "bias_mirror":      bias_mirror,
    "resistor_array":   resistor_array,
    "capacitor_array":  capacitor_array,
}
