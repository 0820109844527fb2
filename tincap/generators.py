# ----------------------------------------------------------------------------
# generators.py   generator table for the build
# ----------------------------------------------------------------------------
"""The one table from a parameter set's generator name to its layout generator."""

from . import arrays, bias, delay, mos
from . import params as paramsets

GENERATORS = {
    "varactor_bank": arrays.varactor_bank,
    "mim_array":     arrays.mim_array,
    "mirror":        mos.mos_array,
    "mos_pair":      mos.mos_array,
    "cross_pair":    mos.mos_array,
    "mos_array":     mos.mos_array,
    "delay_cell":    delay.delay_cell,
    "bias":          bias.bias,
}


def draw(params, built):
    """Layout of one parameter set; built maps cell names to the cells drawn so far."""
    generator = GENERATORS[params["generator"]]
    if params["generator"] not in paramsets.BLOCKS:
        cell = generator(params)
        cell.params = params
        return cell
    if params["generator"] in SHARED_RINGS:
        return generator(params, paramsets.grouped(params, built), shared)
    return generator(params, paramsets.grouped(params, built))


# blocks that draw one ring around several of their arrays
SHARED_RINGS = ("delay_cell", "bias")


def shared(sub):
    """A built array drawn again for a ring shared with other arrays."""
    return GENERATORS[sub.params["generator"]](sub.params, shared=True)
