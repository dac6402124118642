from blocks.gyrator import devices
from blocks.gyrator.sizing import passives
from blocks.gyrator.sizing.errors import SizingError
from jerboa.arrays import CapArray


def member_value(spec, member, temp, res, cap, kit=None):
    """Capacitance in F or resistance in ohm of one member, with the drift ngspice applies."""
    if isinstance(spec, CapArray):
        return member.count * passives.plate_capacitance(spec.w, spec.l, cap, kit)
    bar = passives.bar_resistance(spec.l, res, temp, "simulator", kit)
    return member.count * bar if member.join == "series" else bar / member.count


def divider_ratio(spec=devices.DIVIDER_ARRAY):
    """vdiv over vdd of the unloaded divider, which equal bars keep the same at every corner."""
    values = {member.b: member.count for member in spec.members}
    if set(values) != {"vdiv", "vss"}:
        raise SizingError(f"{spec.name}: expected one member ending on vdiv and one on vss")
    return values["vss"] / sum(values.values())


def scaled(value, is_cap):
    if is_cap:
        return f"{value * 1e12:.3f} pF"
    return f"{value / 1e6:.3f} Mohm" if value >= 1e6 else f"{value / 1e3:.2f} kohm"


def cells_section(corners, levels, kit=None):
    """Every passive cell that the device table draws, with its value at each corner."""
    lines = ["PASSIVE CELLS, units from the device table, values from the kit's figures (RD, Rz and the divider with the drift ngspice applies)"]
    width = 14
    lines.append(f"  {'cell':<12}{'member':<16}{'units':>6}  {'unit':<16}" + "".join(f"{corner.name:>{width}}" for corner in corners))
    for spec in devices.PASSIVE_ARRAYS:
        is_cap = isinstance(spec, CapArray)
        unit = f"{spec.w:g} x {spec.l:g} um" if is_cap else f"{spec.l:g} um bar"
        for member in spec.members:
            values = []
            for corner in corners:
                if corner.name not in levels:
                    raise SizingError(f"no passive levels for {corner.name}")
                temp, res, cap = levels[corner.name]
                values.append(f"{scaled(member_value(spec, member, temp, res, cap, kit), is_cap):>{width}}")
            lines.append(f"  {spec.name:<12}{member.name:<16}{member.count:>6}  {unit:<16}" + "".join(values))
    lines.append(f"  divider ratio vdiv/vdd {divider_ratio():.4f} at every corner, the bars being equal")
    return lines, []
