"""Reader of the kit's interconnect stack (.itf)."""
import math
import re
from pathlib import Path


class StackError(Exception):
    pass


def read_stack(path):
    """Layers from the top down as (kind, name, thickness in um, er), er None for a conductor."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StackError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise StackError(f"{path}: not a text file") from None
    layers = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.split()[:1] not in (["DIELECTRIC"], ["CONDUCTOR"]):
            continue
        entry = re.fullmatch(r"\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^{}]*)\}\s*", line)
        fields = dict(re.findall(r"\b(THICKNESS|ER)=(\S+)", entry[3])) if entry else {}
        try:
            thickness = float(fields["THICKNESS"])
            er = float(fields["ER"]) if entry[1] == "DIELECTRIC" else None
        except (KeyError, ValueError):
            raise StackError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not all(math.isfinite(value) and value > 0 for value in (thickness, er or 1)):
            raise StackError(f"{path}:{number}: {entry[2]} has thickness {thickness} and er {er}")
        layers.append((entry[1], entry[2], thickness, er))
    if not layers:
        raise StackError(f"{path}: no DIELECTRIC or CONDUCTOR")
    return layers
