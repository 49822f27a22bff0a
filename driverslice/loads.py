# Core-side load of a receive buffer
from driverslice import kit
from driverslice.views.liberty import LibertyError, find_cell, read_liberty

# A pad's input net runs from the ring across the core's margin to a
# synchroniser, about 300 um in a small core. The route takes the signal wire
# capacitance of the OpenROAD flow's ihp-sg13g2 platform (setRC.tcl,
# set_wire_rc -signal, 1.73072e-4 pF/um) and ends on the D input of a
# flip-flop. The receive bench lumps the route at the buffer's output, the
# heavier case for the buffer.
CORE_LOAD_CELL = "sg13g2_dfrbp_1"
CORE_LOAD_PIN = "D"
CORE_WIRE_UM = 300
WIRE_FF_PER_UM = 0.173072
CORE_WIRE_FF = round(CORE_WIRE_UM * WIRE_FF_PER_UM, 2)
STDCELL_LIBERTY = ("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")


def core_load(kit_name=None):
    """The route and the flip-flop's D in the kit's typical Liberty, in pF."""
    path = kit.kit_file(*STDCELL_LIBERTY, kit=kit_name)
    pin = find_cell(read_liberty(path), CORE_LOAD_CELL, path).child("pin", CORE_LOAD_PIN)
    if pin is None or "capacitance" not in pin.attributes:
        raise LibertyError(f"{path}: {CORE_LOAD_CELL} has no capacitance on pin {CORE_LOAD_PIN}")
    try:
        return CORE_WIRE_FF / 1000 + float(pin.attributes["capacitance"])
    except ValueError:
        raise LibertyError(f"{path}: capacitance of {CORE_LOAD_CELL}/{CORE_LOAD_PIN} is not a number") from None
