import math

from birail import row
from birail.layout.dims import SLACK, LayoutError, strip_span
from birail.layout.geometry import distance, rect, units
from birail.layout.wiring import RAILS, Terminal, diffusion_rect, find, li_clash

NEAR = 4              # lanes either side whose diffusion a pad or gate may come near


# GATES AND PADS
# A lane holds one poly line for its gates and one pad, or, where the two
# strips hold gates of different nets, a line and a pad for each: the n pad
# below the p pad. Each pad is judged against the diffusion drawn on the
# lanes around it. A gate's line needs no such judgement: the pad at its end
# is wider, and other diffusion beside the line also lies beside the pad.

def gates(layout, strips, terminals, pad_track, source):
    dims = layout.dims
    pads = []
    for index in range(len(strips["n"])):
        nlane, plane = strips["n"][index], strips["p"][index]
        present = [(lane, key) for lane, key in ((nlane, "n"), (plane, "p")) if lane.kind == "gate"]
        if not present:
            continue
        if len(present) == 2 and nlane.net != plane.net:
            groups = [[present[0]], [present[1]]]
            defaults = row.SHARED_PAD_TRACKS
        else:
            groups = [present]
            defaults = (row.GAP_PAD_TRACK,)
        heights = []
        for group, default in zip(groups, defaults):
            tracks = {pad_track[lane.device] for lane, _ in group if lane.device in pad_track}
            if len(tracks) > 1:
                raise LayoutError(f"{source}: lane {index} has two pad heights")
            heights.append(row.track_y(tracks.pop() if tracks else default))
        if len(groups) == 2:
            if heights[0] > heights[1]:
                raise LayoutError(f"{source}: lane {index} has its n pad above its p pad")
            if heights[1] - heights[0] - 2 * dims.pad_poly[1] < dims.poly_space - SLACK:
                raise LayoutError(f"{source}: the two pads at lane {index} are nearer than poly.2")
        for group, pad in zip(groups, heights):
            _gate(layout, strips, terminals, pads, index, group, pad, source, shared=len(groups) == 2)


def _gate(layout, strips, terminals, pads, index, group, pad, source, shared):
    dims = layout.dims
    x = row.lane_x(index)
    net = group[0][0].net
    low = high = pad
    for lane, key in group:
        diffusion_low, diffusion_high = strip_span(key, lane.height)
        low = min(low, diffusion_low - dims.endcap)
        high = max(high, diffusion_high + dims.endcap)
        if key == "n" and pad - dims.half < diffusion_high + dims.pad_to_diff - SLACK:
            raise LayoutError(f"{source}: pad of {lane.device} too near its diffusion (licon.14)")
        if key == "p" and pad + dims.half > diffusion_low - dims.pad_to_diff + SLACK:
            raise LayoutError(f"{source}: pad of {lane.device} too near its diffusion (licon.14)")
    line = rect("poly", x - dims.gate, low, x + dims.gate, high)
    pad_poly = rect("poly", x - dims.pad_poly[0], pad - dims.pad_poly[1], x + dims.pad_poly[0],
                    pad + dims.pad_poly[1])
    contact = rect("pc", x - dims.half, pad - dims.half, x + dims.half, pad + dims.half)

    # diffusion around the lane
    for key in ("n", "p"):
        for other in range(max(0, index - NEAR), min(len(strips[key]), index + NEAR + 1)):
            lane = strips[key][other]
            if lane.kind == "empty":
                continue
            shape = diffusion_rect(key, other, lane, dims)
            if distance(contact, shape) < units(dims.pad_to_diff) - SLACK:
                raise LayoutError(f"{source}: pad at lane {index} is nearer than licon.14 to "
                                  f"{key} diffusion at lane {other}")
            if distance(pad_poly, shape) < units(dims.poly_to_diff) - SLACK:
                raise LayoutError(f"{source}: pad at lane {index} lies on {key} diffusion at "
                                  f"lane {other} (poly.4)")

    pad_bar = rect("locali", x - dims.bar, pad - dims.pad_li, x + dims.bar, pad + dims.pad_li)
    for terminal in terminals:
        if terminal.kind == "contact" and abs(terminal.lane - index) <= 1 and terminal.net != net:
            if li_clash(dims, pad_bar, terminal.shape(dims)):
                raise LayoutError(f"{source}: pad at lane {index} lies too near the li1 of "
                                  f"the contact at lane {terminal.lane} (li.3)")
    for lane_before, y_before, line_before in pads:
        if lane_before == index:
            continue
        if pads_clash(dims, index - lane_before, pad - y_before):
            raise LayoutError(f"{source}: pads at lanes {lane_before} and {index} "
                              f"are nearer than poly.2")
        # a line passing beside the other lane's line or pad, as where a p pad
        # sits below the n pad of the lane beside it
        pad_before = rect("poly", row.lane_x(lane_before) - dims.pad_poly[0], y_before - dims.pad_poly[1],
                          row.lane_x(lane_before) + dims.pad_poly[0], y_before + dims.pad_poly[1])
        if min(distance(line, line_before), distance(line, pad_before),
               distance(pad_poly, line_before)) < units(dims.poly_space) - SLACK:
            raise LayoutError(f"{source}: gate poly at lanes {lane_before} and {index} "
                              f"is nearer than poly.2")
    pads.append((index, pad, line))
    layout.add("poly", x - dims.gate, low, x + dims.gate, high, f"poly{index}{group[0][1]}")
    layout.add("poly", x - dims.pad_poly[0], pad - dims.pad_poly[1], x + dims.pad_poly[0],
               pad + dims.pad_poly[1], f"poly{index}{group[0][1]}")
    layout.add("pc", x - dims.half, pad - dims.half, x + dims.half, pad + dims.half, net)
    terminal = Terminal(net, index, pad - dims.pad_li, pad + dims.pad_li, "pad")
    # a rail gate on a shared lane would cross the other pad, so it is routed
    if net in RAILS and not shared:
        terminal.cover(RAILS[net], RAILS[net])
    terminals.append(terminal)


def pads_clash(dims, lanes_apart, rise):
    """Two poly pads nearer than poly.2, measured corner to corner as the kit does."""
    across = max(0.0, abs(lanes_apart) * row.LANE - 2 * dims.pad_poly[0])
    along = max(0.0, abs(rise) - 2 * dims.pad_poly[1])
    return math.hypot(across, along) < dims.poly_space - SLACK


def finger_straps(layout, strips, terminals):
    """Pads of one device's neighbouring fingers at one height are joined in li1."""
    dims = layout.dims
    pad_bars = sorted((terminal for terminal in terminals if terminal.kind == "pad"),
                      key=lambda terminal: (terminal.lane, terminal.low))
    for first in pad_bars:
        for second in pad_bars:
            if second.lane - first.lane != 2 or first.net != second.net or first.low != second.low:
                continue
            if _device_at(strips, first) == _device_at(strips, second):
                y = (first.low + first.high) / 2
                layout.add("locali", row.lane_x(first.lane) - dims.bar, y - dims.bar,
                           row.lane_x(second.lane) + dims.bar, y + dims.bar, first.net)


def _device_at(strips, terminal):
    names = {strips[key][terminal.lane].device for key in ("n", "p")
             if strips[key][terminal.lane].kind == "gate" and strips[key][terminal.lane].net == terminal.net}
    return min(names)


# PINS
# A pin needs two crossings of a free track with the vertical grid, each
# under its own li1 and clear of other nets' met1, so that the router has two
# access points. A bar that covers fewer is stretched along its lane.

def pins(layout, cell, terminals, chosen, mapping):
    dims = layout.dims
    for port in cell.inputs + cell.outputs:
        bars = [terminal for terminal in terminals
                if terminal.net == port and row.on_grid(row.lane_x(terminal.lane))]
        if port in chosen:
            lane, track = chosen[port]
            index = mapping.get(lane, -1)
            if not any(bar.lane == index for bar in bars):
                raise LayoutError(f"{cell.source}: pin {port} has nothing at lane {lane} on the grid")
            if not _stretch(layout, terminals, port, index, track):
                raise LayoutError(f"{cell.source}: pin {port} cannot reach track {track} at lane {lane}")
        spots = _access(layout, port, bars)
        while len(spots) < 2:
            options = []
            for bar in bars:
                for track in row.FREE_TRACKS:
                    y = row.track_y(track)
                    if (bar.lane, track) in spots or not _metal_free(layout, port, bar.lane, track):
                        continue
                    length = max(0.0, y + dims.mcon - bar.high, bar.low - (y - dims.mcon))
                    options.append((length, bar.lane, track))
            for _, lane, track in sorted(options):
                if _stretch(layout, terminals, port, lane, track):
                    break
            else:
                raise LayoutError(f"{cell.source}: pin {port} has {len(spots)} access point(s) "
                                  f"and no bar can reach another free track crossing")
            spots = _access(layout, port, bars)
        if port in chosen:
            first = (mapping[chosen[port][0]], chosen[port][1])
            if first not in spots:
                raise LayoutError(f"{cell.source}: pin {port} at lane {chosen[port][0]} and track "
                                  f"{chosen[port][1]} is no free crossing")
            spots.remove(first)
            spots.insert(0, first)
        lane, track = spots[0]
        x, y = row.lane_x(lane), row.track_y(track)
        use = "input" if port in cell.inputs else "output"
        box = rect("locali", x - dims.mcon, y - dims.mcon, x + dims.mcon, y + dims.mcon)
        layout.labels.append((port, "locali", box, cell.ports.index(port) + 1, use, "signal"))
        layout.pins[port] = spots


def _access(layout, port, bars):
    dims = layout.dims
    spots = []
    for bar in sorted(bars, key=lambda bar: bar.lane):
        for track in row.FREE_TRACKS:
            y = row.track_y(track)
            if bar.low <= y - dims.mcon + SLACK and bar.high >= y + dims.mcon - SLACK \
                    and _metal_free(layout, port, bar.lane, track) and (bar.lane, track) not in spots:
                spots.append((bar.lane, track))
    return spots


def _metal_free(layout, port, lane, track):
    """No via and no met1 of another net near a router's landing at the crossing."""
    dims = layout.dims
    x, y = row.lane_x(lane), row.track_y(track)
    for shape in layout.shapes:
        if shape.layer == "viali" and shape.x0 <= units(x) <= shape.x1 and shape.y0 <= units(y) <= shape.y1:
            return False
    landing = rect("metal1", x - dims.wire[0], y - dims.wire[1], x + dims.wire[0], y + dims.wire[1], port)
    return all(shape.net == port or distance(landing, shape) >= units(dims.metal_space) - SLACK
               for shape in layout.shapes if shape.layer == "metal1")


def _stretch(layout, terminals, port, lane, track):
    """Stretch the port's bar at lane over track, if it stays li.3 from every other net."""
    dims = layout.dims
    y = row.track_y(track)
    bar = find(terminals, port, lane, y)
    low, high = min(bar.low, y - dims.mcon), max(bar.high, y + dims.mcon)
    x = row.lane_x(lane)
    grown = rect("locali", x - dims.bar, low, x + dims.bar, high, port)
    others = [other.shape(dims) for other in terminals if other.net != port]
    others += [shape for shape in layout.shapes if shape.layer == "locali" and shape.net != port]
    if any(li_clash(dims, grown, other) for other in others):
        return False
    bar.cover(low, high)
    return True
