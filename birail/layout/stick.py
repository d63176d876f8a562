from dataclasses import dataclass

from birail import row
from birail.layout.geometry import units

EMPTY = "."
SPACER = "_"


class StickError(Exception):
    pass


@dataclass
class Lane:
    token: str
    kind: str          # "empty", "spacer", "contact", "gate"
    net: str = ""      # diffusion net of a contact or spacer, gate net of a gate
    device: str = ""
    finger: float = 0.0
    height: float = 0.0
    run: int = -1


def parse(text, devices, strip):
    lanes = []
    for token in text.split():
        if token == EMPTY:
            lanes.append(Lane(token, "empty"))
        elif token == SPACER:
            lanes.append(Lane(token, "spacer"))
        elif token in devices:
            device = devices[token]
            if device.strip != strip:
                raise StickError(f"{token} is no device of the {strip} strip")
            lanes.append(Lane(token, "gate", net=device.gate, device=token))
        else:
            lanes.append(Lane(token, "contact", net=token))
    return lanes


def fold(cell, device):
    """Placements, parity and finger maximum of a device, read from the stick order.

    A placement between two contacts of one net folds into an even count of
    fingers. A gate on a lane whose other strip holds a gate of another net
    takes the shared lane's finger maximum, because its pad sits beside the
    other gate's.
    """
    strip = "p" if device.type == "pfet" else "n"
    tokens = cell.layout.get(strip, "").split()
    other = cell.layout.get("n" if strip == "p" else "p", "").split()
    gates = {entry.name: entry.gate for entry in cell.devices}
    spots = [index for index, token in enumerate(tokens) if token == device.name]
    if not spots:
        return 1, False, row.FINGER_MAX
    parities, maximum = set(), row.FINGER_MAX
    for index in spots:
        left, right = (_token_side(tokens, index, step, gates) for step in (-1, 1))
        parities.add(left is not None and left == right)
        if index < len(other) and other[index] in gates and gates[other[index]] != device.gate:
            maximum = row.SHARED_FINGER_MAX
    if len(parities) > 1:
        raise StickError(f"{device.name} sits between one net at some placements and two at others")
    return len(spots), parities.pop(), maximum


def _token_side(tokens, index, step, gates):
    position = index + step
    while 0 <= position < len(tokens) and tokens[position] == SPACER:
        position += step
    if 0 <= position < len(tokens) and tokens[position] != EMPTY and tokens[position] not in gates:
        return tokens[position]
    return None


def expand(strips, widths_of, devices):
    """Fold devices whose width needs more fingers than their placements.

    strips maps "n" and "p" to lane lists; widths_of(device) gives the finger
    widths of every placement. Each placement of a device with f fingers
    becomes 2f - 1 lanes, and the contacts between its fingers alternate
    between its other terminal and the net on its left, so an even count
    ends on the net it started from. The other strip gets empty or spacer
    lanes in the same place. Returns new strips and a map from old to new
    lane numbers.
    """
    count = len(strips["n"])
    if len(strips["p"]) != count:
        raise StickError(f"the strips have {len(strips['n'])} and {len(strips['p'])} lanes")
    per_lane = []
    for index in range(count):
        extra = 0
        for strip in ("n", "p"):
            lane = strips[strip][index]
            if lane.kind == "gate":
                fingers = widths_of(lane.device)
                placements = sum(1 for other in strips[strip] if other.device == lane.device)
                extra = max(extra, len(fingers) // placements - 1)
        per_lane.append(extra)
    for index in range(count):
        nlane, plane = strips["n"][index], strips["p"][index]
        if per_lane[index] and nlane.kind == "gate" and plane.kind == "gate":
            if len(widths_of(nlane.device)) != len(widths_of(plane.device)):
                raise StickError(f"{nlane.device} and {plane.device} share a lane but fold differently")

    mapping, result = {}, {"n": [], "p": []}
    for index in range(count):
        mapping[index] = len(result["n"])
        extra = per_lane[index]
        for strip in ("n", "p"):
            lanes = strips[strip]
            lane = lanes[index]
            if not extra:
                result[strip].append(lane)
                continue
            if lane.kind == "gate":
                left = _side_net(lanes, index, -1)
                _side_net(lanes, index, +1)
                device = devices[lane.device]
                nets = [device.source if left == device.drain else device.drain, left]
                for finger in range(extra + 1):
                    result[strip].append(Lane(lane.token, "gate", lane.net, lane.device))
                    if finger < extra:
                        result[strip].append(Lane(nets[finger % 2], "contact", nets[finger % 2]))
            else:
                following = lanes[index + 1] if index + 1 < count else None
                ends = lane.kind == "empty" or following is None or following.kind == "empty"
                filler = EMPTY if ends else SPACER
                result[strip].append(lane)
                for _ in range(2 * extra):
                    result[strip].append(Lane(filler, "empty" if filler == EMPTY else "spacer"))
    # A gate's first finger keeps its old lane number in the map.
    return result, mapping


def _side_net(lanes, index, step):
    position = index + step
    while 0 <= position < len(lanes):
        lane = lanes[position]
        if lane.kind == "contact":
            return lane.net
        if lane.kind != "spacer":
            break
        position += step
    raise StickError(f"lane {index}: gate {lanes[index].device} has no contact on one side")


def runs(lanes):
    """Maximal stretches of diffusion, as (first, last) lane pairs."""
    found, start = [], None
    for index, lane in enumerate(lanes + [Lane(EMPTY, "empty")]):
        if lane.kind != "empty" and start is None:
            start = index
        elif lane.kind == "empty" and start is not None:
            found.append((start, index - 1))
            start = None
    return found


def check(lanes, devices, strip, break_lanes):
    """Terminals, runs and breaks of one strip, as sentences. Fills in the nets
    of spacers and the run of every lane."""
    faults = []
    spans = runs(lanes)
    for number, (first, last) in enumerate(spans):
        if lanes[first].kind != "contact" or lanes[last].kind != "contact":
            faults.append(f"{strip} strip: diffusion at lanes {first}-{last} must start and end on a contact")
            continue
        for index in range(first, last + 1):
            lanes[index].run = number
        # nets of the diffusion between gates
        net = None
        for index in range(first, last + 1):
            lane = lanes[index]
            if lane.kind == "gate":
                net = None
                if index + 1 <= last and lanes[index + 1].kind == "gate":
                    faults.append(f"{strip} strip: gates at lanes {index} and {index + 1} touch")
            elif lane.kind == "contact":
                if net is not None and net != lane.net:
                    faults.append(f"{strip} strip: lane {index} joins {net} and {lane.net} in one diffusion")
                net = lane.net
        # spacers take the net of their contacts
        for index in range(first, last + 1):
            if lanes[index].kind == "spacer":
                for step in (-1, 1):
                    try:
                        lanes[index].net = _side_net(lanes, index, step)
                        break
                    except StickError:
                        continue
        for index in range(first, last + 1):
            lane = lanes[index]
            if lane.kind != "gate":
                continue
            device = devices[lane.device]
            try:
                sides = {_side_net(lanes, index, -1), _side_net(lanes, index, +1)}
            except StickError as error:
                faults.append(f"{strip} strip: {error}")
                continue
            if sides != {device.drain, device.source}:
                faults.append(f"{strip} strip: {lane.device} at lane {index} sits between "
                              f"{sorted(sides)}, not its drain {device.drain} and source {device.source}")
    for (first, last), (start, _) in zip(spans, spans[1:]):
        if start - last < break_lanes:
            faults.append(f"{strip} strip: diffusion break at lanes {last}-{start} is under "
                          f"{break_lanes} lanes")
    return faults


def heights(lanes):
    """Diffusion height of every lane: the finger width at gates, and the
    narrower neighbouring finger on the diffusion between gates."""
    for first, last in runs(lanes):
        gates = [index for index in range(first, last + 1) if lanes[index].kind == "gate"]
        for index in gates:
            lanes[index].height = lanes[index].finger
        for index in range(first, last + 1):
            if lanes[index].kind == "gate":
                continue
            left = [gate for gate in gates if gate < index]
            right = [gate for gate in gates if gate > index]
            near = []
            if left:
                near.append(lanes[left[-1]].height)
            if right:
                near.append(lanes[right[0]].height)
            lanes[index].height = min(near) if near else 0.0
        for index in range(first, last + 1):
            units(lanes[index].height)
