from dataclasses import dataclass, field


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self.x0} {self.y0} {self.x1} {self.y1}")

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    port: bool = False

    def moved(self, dx, dy):
        return Label(self.text, self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.port)


@dataclass
class Instance:
    """A cell placed in another, mirrored about the x axis first when flip is set, and then moved."""
    name: str
    layout: "Layout"
    dx: float = 0.0
    dy: float = 0.0
    flip: bool = False


@dataclass
class Layout:
    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    columns: dict = field(default_factory=dict)
    half_width: float = 0.0
    rails: dict = field(default_factory=dict)

    def add(self, layer, x0, y0, x1, y1):
        rect = Rect(layer, x0, y0, x1, y1)
        self.rects.append(rect)
        return rect

    def label(self, text, layer, x0, y0, x1, y1, port=True):
        self.labels.append(Label(text, layer, x0, y0, x1, y1, port))

    def place(self, name, layout, dx=0.0, dy=0.0, flip=False):
        self.instances.append(Instance(name, layout, dx, dy, flip))

    def flat(self, dx=0.0, dy=0.0, top=True):
        """Rectangles and labels of this cell and every instance, moved into the top cell."""
        rects = [r.moved(dx, dy) for r in self.rects]
        labels = [l.moved(dx, dy) for l in self.labels] if top else []
        for instance in self.instances:
            inner_rects, _ = instance.layout.flat(top=False)
            if instance.flip:
                inner_rects = [Rect(r.layer, r.x0, -r.y1, r.x1, -r.y0) for r in inner_rects]
            rects.extend(r.moved(dx + instance.dx, dy + instance.dy) for r in inner_rects)
        return rects, labels

    def parts(self):
        """This cell's own shapes as a cell, and each distinct cell placed in it, each once."""
        found = [Layout(self.name, self.rects)]
        for instance in self.instances:
            if not any(instance.layout is part for part in found):
                found.append(instance.layout)
        return found

    def bbox(self):
        rects, labels = self.flat()
        if not rects:
            raise ValueError(f"layout {self.name} is empty")
        return (min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))

    def area(self):
        x0, y0, x1, y1 = self.bbox()
        return (x1 - x0) * (y1 - y0)
