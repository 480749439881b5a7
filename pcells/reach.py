"""How far diffusions lie from ties: shapes read from a cell, and the farthest point of a box from a set of boxes.

Boxes are integer (left, bottom, right, top) tuples, in whatever unit the caller counts.
"""

import heapq

import klayout.db as db
import numpy

import tech


class ReachError(Exception):
    pass


def region(cell, layout, name):
    return db.Region(cell.shapes(layout.layer(*tech.layer(name)))).merged()


def ties(cell, layout):
    """(ptap1, ntap1) regions of a cell: Activ outside NWell inside pSD, and Activ inside NWell clear of pSD."""
    activ, nwell, psd = (region(cell, layout, name) for name in ("Activ", "NWell", "pSD"))
    return activ.outside(nwell).inside(psd), activ.inside(nwell).not_interacting(psd)


def diffusions(cell, layout):
    """(NMOS, PMOS) regions of a cell: Activ crossed by GatPoly, outside and inside NWell."""
    activ, nwell = region(cell, layout, "Activ"), region(cell, layout, "NWell")
    devices = activ.interacting(region(cell, layout, "GatPoly"))
    if not devices.overlapping(nwell).not_inside(nwell).is_empty():
        raise ReachError(f"{cell.name}: a diffusion straddles the NWell edge")
    return devices.outside(nwell), devices.inside(nwell)


def boxes(region, trans, scale, where):
    """The region's polygons, placed by trans, as boxes in database units times scale."""
    found = []
    for polygon in region.each():
        for piece in polygon.transformed(trans).decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise ReachError(f"{where}: a diffusion or tie is not Manhattan")
            box = piece.bbox()
            found.append((box.left * scale, box.bottom * scale, box.right * scale, box.top * scale))
    return found


# Distance

def reach(x, y, tie):
    dx = max(tie[0] - x, 0, x - tie[2])
    dy = max(tie[1] - y, 0, y - tie[3])
    return dx * dx + dy * dy


def corners(box):
    return ((box[0], box[1]), (box[2], box[1]), (box[0], box[3]), (box[2], box[3]))


def bound(box, ties):
    """No point of the box lies farther than this from its nearest tie, because the distance to one tie is convex."""
    return min(max(reach(x, y, tie) for x, y in corners(box)) for tie in ties)


def candidates(box, ties):
    """The ties that can be nearest to some point of the box."""
    left, bottom, right, top = (ties[:, column] for column in range(4))
    far = numpy.zeros(len(ties), dtype=numpy.int64)
    for x, y in corners(box):
        dx = numpy.maximum(numpy.maximum(left - x, x - right), 0)
        dy = numpy.maximum(numpy.maximum(bottom - y, y - top), 0)
        far = numpy.maximum(far, dx * dx + dy * dy)
    dx = numpy.maximum(numpy.maximum(left - box[2], box[0] - right), 0)
    dy = numpy.maximum(numpy.maximum(bottom - box[3], box[1] - top), 0)
    return [tuple(int(value) for value in tie) for tie in ties[dx * dx + dy * dy <= far.min()]]


def farthest(box, ties):
    """(squared, point, undecided) of the box's point farthest from its nearest tie, by branch and bound.

    ties is an integer numpy array of boxes, one a row. undecided is the squared bound left where a box could not be
    split further, or 0 if none.
    """
    near = candidates(box, ties)
    best, point, undecided = -1, None, 0

    def visit(piece):
        nonlocal best, point
        for x, y in corners(piece):
            squared = min(reach(x, y, tie) for tie in near)
            if squared > best:
                best, point = squared, (x, y)
        return bound(piece, near)

    queue = [(-visit(box), box)]
    while queue:
        upper, piece = heapq.heappop(queue)
        if -upper <= best:
            break
        left, bottom, right, top = piece
        if right - left <= 1 and top - bottom <= 1:
            undecided = max(undecided, -upper)
            continue
        if right - left >= top - bottom:
            middle = (left + right) // 2
            halves = ((left, bottom, middle, top), (middle, bottom, right, top))
        else:
            middle = (bottom + top) // 2
            halves = ((left, bottom, right, middle), (left, middle, right, top))
        for half in halves:
            upper = visit(half)
            if upper > best:
                heapq.heappush(queue, (-upper, half))
    return best, point, undecided if undecided > best else 0
