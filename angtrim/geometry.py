# ---------------------------------------------------------------------------
# geometry.py  cell model shared by every back-end
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field


# ---------------------------------------------------------------------------
# Shapes
# ---------------------------------------------------------------------------
# Coordinates are integer nanometres. Every back-end writes them unchanged,
# so the positions known here are the positions in the GDS.

@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def center(self):
        return ((self.x1 + self.x2) / 2, (self.y1 + self.y2) / 2)

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, amount):
        return Rect(self.x1 - amount, self.y1 - amount,
                    self.x2 + amount, self.y2 + amount)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1),
                    max(self.x2, other.x2), max(self.y2, other.y2))


def bounding_box(rects):
    rects = list(rects)
    if not rects:
        raise ValueError("bounding box of nothing")
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


@dataclass(frozen=True)
class Shape:
    layer: str
    rect: Rect
    net: str | None = None


@dataclass(frozen=True)
class ContactArray:
    """One contact region between two logical layers.

    The Magic back-end paints it as one contact type, and Magic cuts the
    squares; a back-end without contact types places the cuts itself.
    """
    kind: str
    rect: Rect
    net: str | None = None


@dataclass(frozen=True)
class Label:
    layer: str
    rect: Rect
    text: str
    pin: bool = False


@dataclass
class Instance:
    cell: "Cell"
    dx: int = 0
    dy: int = 0


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

@dataclass
class Cell:
    name: str
    shapes: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    matched_sets: list = field(default_factory=list)

    def add(self, layer, rect, net=None):
        self.shapes.append(Shape(layer, rect, net))
        return rect

    def contact(self, kind, rect, net=None):
        self.contacts.append(ContactArray(kind, rect, net))
        return rect

    def label(self, layer, rect, text, pin=False):
        self.labels.append(Label(layer, rect, text, pin))

    def place(self, cell, dx=0, dy=0):
        self.instances.append(Instance(cell, dx, dy))

    def merge(self, other, dx=0, dy=0):
        """Copy another cell's content into this one, moved by (dx, dy)."""
        for shape in other.shapes:
            self.shapes.append(Shape(shape.layer, shape.rect.moved(dx, dy),
                                     shape.net))
        for contact in other.contacts:
            self.contacts.append(ContactArray(contact.kind,
                                              contact.rect.moved(dx, dy),
                                              contact.net))
        for label in other.labels:
            self.labels.append(Label(label.layer, label.rect.moved(dx, dy),
                                     label.text, label.pin))
        self.matched_sets.extend(other.matched_sets)
        for instance in other.instances:
            self.instances.append(Instance(instance.cell,
                                           instance.dx + dx,
                                           instance.dy + dy))

    def flattened(self):
        """A copy with every child cell merged in at its place."""
        flat = Cell(self.name, list(self.shapes), list(self.contacts),
                    list(self.labels), [], list(self.matched_sets))
        for instance in self.instances:
            flat.merge(instance.cell.flattened(), instance.dx, instance.dy)
        return flat

    def extent(self):
        flat = self.flattened()
        return bounding_box([s.rect for s in flat.shapes] +
                            [c.rect for c in flat.contacts])
