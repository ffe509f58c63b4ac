# ==============================================================================
# netlist.py : subcircuit text of a Kemlay cell
# ==============================================================================

KIT_MODELS = ("npn13G2", "sg13_lv_nmos", "sg13_hv_nmos", "rppd", "cap_cmim")


def value(item):
    if isinstance(item, float):
        return f"{item:g}"
    return str(item)


def device_line(device):
    if device.model not in KIT_MODELS and "m" in device.params:
        raise ValueError(f"{device.name}: m= on the own subcircuit "
                         f"{device.model}; repeat the instance")
    params = " ".join(f"{k}={value(v)}" for k, v in device.params.items())
    name = device.name if device.name[0] in "Xx" else f"X{device.name}"
    return f"{name} {' '.join(device.nodes)} {device.model} {params}".rstrip()


def subcircuit(cell, header=()):
    cell.check_ports()
    lines = [f"* {line}" for line in header]
    lines.append(f".subckt {cell.name} {' '.join(cell.port_order)}")
    lines += [device_line(d) for d in cell.devices]
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"
