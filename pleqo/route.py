from dataclasses import dataclass

from . import draw

PITCH = 0.5
EDGE = 0.5
# metal past a Via2 at a wire's end, above Mn.c1
END = 0.2
# Metal3 centres of two nets, M3 width 0.2 um and Mn.b 0.21 um
CLEAR = 0.42


class RouteError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    """A Metal3 pin on a block's edge at the channel: side is below (the block under the channel,
    pin at y on its top edge) or above (the block over it, pin at y on its bottom edge)."""

    net: str
    x: float
    y: float
    side: str


def channel(cell, pins, bottom, order=None):
    """One Metal2 track for every net with two or more pins in a horizontal channel whose floor is
    bottom, and Metal3 from each pin to its track. order lists the nets bottom to top. Returns the
    channel's height."""
    nets = []
    for pin in pins:
        if pin.side not in ("below", "above"):
            raise RouteError(f"pin {pin.net} at x = {pin.x}: side must be below or above, not {pin.side!r}")
        if pin.net not in nets:
            nets.append(pin.net)
    joined = [net for net in (order or nets) if sum(pin.net == net for pin in pins) > 1]
    missing = [net for net in nets if net not in (order or nets)]
    if missing:
        raise RouteError(f"the channel order leaves out {', '.join(missing)}")
    tracks = {net: bottom + EDGE + index * PITCH for index, net in enumerate(joined)}
    height = 2 * EDGE + max(len(joined) - 1, 0) * PITCH

    # Metal3 from each pin to its track
    spans = []
    for pin in pins:
        if pin.net not in tracks:
            continue
        y = tracks[pin.net]
        low, high = (pin.y, y + END) if pin.side == "below" else (y - END, pin.y)
        spans.append((pin, low, high))
    for index, (pin, low, high) in enumerate(spans):
        for other, other_low, other_high in spans[index + 1:]:
            if other.net != pin.net and abs(other.x - pin.x) < CLEAR and min(high, other_high) > max(low, other_low):
                raise RouteError(f"pins {pin.net} and {other.net} at x = {pin.x:.3f} and {other.x:.3f} um "
                                 f"cross in the channel")
        draw.vwire(cell, "Metal3", pin.x, low, high)
        draw.square(cell, "Via2", pin.x, tracks[pin.net], draw.VIA_SIZE)

    for net, y in tracks.items():
        xs = [pin.x for pin in pins if pin.net == net]
        draw.hwire(cell, "Metal2", min(xs) - END, max(xs) + END, y)
    return height
