# =============================================================================
# netlist.py  SPICE netlist lines with their continuations joined
# =============================================================================


class NetlistError(ValueError):
    pass


def joined(lines):
    """Lines with their '+' continuations appended."""
    out = []
    for line in lines:
        if line.startswith("+"):
            if not out:
                raise NetlistError("continuation line before any line")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out
