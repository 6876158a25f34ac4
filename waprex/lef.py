"""LEF abstract of a drawn cell."""

from .devices import SUPPLIES


class LefError(ValueError):
    pass


def _number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _rect(box):
    return "RECT " + " ".join(_number(v) for v in box) + " ;"


def write_lef(result, entry, template, path=None):
    drawing = result.drawing
    pins = entry["pins"]
    metal = result.metal
    missing = [pin for pin in pins if ("Metal1", pin) not in metal]
    if missing:
        raise LefError(f"{drawing.name}: no Metal1 for pins {', '.join(missing)}")
    site = template["site"]

    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {drawing.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {drawing.name} 0 0 ;",
        f"  SIZE {_number(drawing.width)} BY {_number(drawing.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site['name']} ;",
    ]

    gate_area = {}
    for device in result.subckt.devices:
        gate_area[device.gate] = gate_area.get(device.gate, 0.0) + device.w * device.l

    order = list(result.ports) or list(pins) + list(SUPPLIES)
    for pin in order:
        if pin not in pins and pin not in SUPPLIES:
            raise LefError(f"{drawing.name}: port {pin} is neither a catalogue pin nor a supply")
        info = pins.get(pin, {})
        lines.append(f"  PIN {pin}")
        if pin in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {'POWER' if pin == 'VDD' else 'GROUND'} ;",
                      "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {info['direction'].upper()} ;", "    USE SIGNAL ;"]
            if info["direction"] == "input" and pin in gate_area:
                lines += ["    ANTENNAMODEL OXIDE1 ;",
                          f"      ANTENNAGATEAREA {gate_area[pin]:.4f} LAYER Metal1 ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for box in sorted(metal[("Metal1", pin)]):
            lines.append("        " + _rect(box))
        lines += ["    END", f"  END {pin}"]

    obstruction = []
    for (layer, net), boxes in sorted(metal.items()):
        if layer == "Metal1" and (net in pins or net in SUPPLIES):
            continue
        for box in boxes:
            obstruction.append((layer, box))
    if obstruction:
        lines.append("  OBS")
        for layer in ("Metal1", "Metal2"):
            boxes = sorted(box for name, box in obstruction if name == layer)
            if boxes:
                lines.append(f"    LAYER {layer} ;")
                lines += ["      " + _rect(box) for box in boxes]
        lines.append("  END")
    lines += [f"END {drawing.name}", "", "END LIBRARY", ""]

    text = "\n".join(lines)
    if path is not None:
        with open(path, "w") as stream:
            stream.write(text)
    return text
