"""Two-finger rival layout"""

from pdkmaster.technology import geometry as geo

from c4m.flexcell import activecolumnscell as acc

from ..latch import LatchSpec
from .columns import SizedConstraints
from .divider_layout import DividerLayout

# A contacted source/drain keeps the diffusion height of the plain cell's
# 0.76 um devices, whose contact Metal1 clears the rails by M1.e's 0.22 um
CONTACT_HEIGHT = 0.76

# Inner nodes of the clocked feedback; each finger's series stack keeps its own
INNER_NETS = ("m_fn", "m_fp", "s_fn", "s_fp")
FINGERS = 2
RAIL_NETS = ("vss", "vdd")

# Via1 side and its Metal1 endcap in um (V1.a, V1.c1), and the Metal2 track
# height, Via1 plus M2.c's 0.005 um on each side
VIA1 = 0.19
M1_ENDCAP = 0.05
M1_SIDE = 0.01
M2_HEIGHT = 0.20
M2_ENDCAP = 0.05
# Keep every track M2.b's 0.21 um inside the cell's sides, so that no neighbour's Metal2 comes nearer
M2_SPACE = 0.21
EPSILON = 1e-6


class JoinError(ValueError):
    """The two copies' nets find no Metal2 tracks"""


def finger_net(name: str, index: int) -> str:
    """A finger's own name for an inner node, the shared name for any other net"""
    return f"{name}_f{index}" if name in INNER_NETS else name


def landings(rects, low, high):
    """Metal1 columns among rects, as (x, least y, greatest y) of a Via1 centre, between low and high x"""
    found = []
    for rect in rects:
        if not (low < rect.center.x < high):
            continue
        if rect.width < VIA1 + 2 * M1_SIDE - EPSILON:
            continue
        reach = 0.5 * VIA1 + M1_ENDCAP
        if rect.height < 2 * reach - EPSILON:
            continue
        found.append((rect.center.x, rect.bottom + reach, rect.top - reach))
    return found


def track_ends(left, right, tracks):
    """Map each track that both copies' landings reach to the Via1 x nearest the other copy"""
    ends = {}
    for y in tracks:
        xs_left = [x for x, low, high in left if low - EPSILON <= y <= high + EPSILON]
        xs_right = [x for x, low, high in right if low - EPSILON <= y <= high + EPSILON]
        if xs_left and xs_right:
            ends[y] = (max(xs_left), min(xs_right))
    return ends


def assign_tracks(options):
    """Give every net its own track; options maps a net to the tracks that it can take.

    Nets with fewer tracks go first, and a net tries the lowest track first.
    """
    order = sorted(options, key=lambda net: (len(options[net]), net))
    taken = {}

    def place(index):
        if index == len(order):
            return True
        net = order[index]
        for track in sorted(options[net]):
            if track in taken.values():
                continue
            taken[net] = track
            if place(index + 1):
                return True
            del taken[net]
        return False

    if not place(0):
        raise JoinError(f"no track for each of {', '.join(order)} on the tracks they can take")
    return taken


class ContactHeightConstraints(SizedConstraints):
    """Constraints that give every contacted source/drain a contact's full height.

    c4m-flexcell gives a source/drain the height of the transistors beside
    it, so beside a 0.405 um finger the contact and its Metal1 come down onto
    the rail. Such a source/drain is drawn as tall as CONTACT_HEIGHT instead,
    and it steps down to the narrower gates beside it as a jog, which takes
    c4m-flexcell's jog pitch (Gat.d between the gate and the taller diffusion).
    """

    def _size_sd(self) -> None:
        cell = self.cell
        ac_canvas = cell.ac_canvas
        canvas = cell.canvas
        n_top = ac_canvas._nact_bottom + CONTACT_HEIGHT
        p_bottom = ac_canvas._pact_top - CONTACT_HEIGHT

        # Take c4m-flexcell's Metal1 ends for a contact of that height
        etch = 0.5 * (ac_canvas._polyrow_width - ac_canvas._m1row_width) - canvas.min_m1_space
        m1_top_max = self._poly_bottom + etch
        m1_bottom_min = self._poly_top - etch

        def taller(sd, attribute, limit, wider):
            original = getattr(sd, attribute)

            def setter(*, v):
                original(v=wider(v, limit))
            setattr(sd, attribute, setter)

        def m1_end(sd, attribute, value):
            original = getattr(sd, attribute)

            def setter(*, v):
                original(v=value)
            setattr(sd, attribute, setter)

        # Stretch every contacted signal source/drain as it is sized
        grown = []
        for column in self.activecolumns:
            nsd, psd = column._nsd, column._psd
            if isinstance(nsd, acc.SignalNSDT) and nsd.with_contact:
                taller(nsd, "_set_active_top", n_top, max)
                if m1_top_max < n_top:
                    m1_end(nsd, "_set_m1_top", m1_top_max)
                grown.append((column, "_nmos", n_top))
            if isinstance(psd, acc.SignalPSDT) and psd.with_contact:
                taller(psd, "_set_active_bottom", p_bottom, min)
                if m1_bottom_min > p_bottom:
                    m1_end(psd, "_set_m1_bottom", m1_bottom_min)
                grown.append((column, "_pmos", p_bottom))
        super()._size_sd()

        # Step to a narrower gate beside a stretched source/drain as a jog
        active = canvas._active
        for column, kind, edge in grown:
            for neighbour, side in ((column._prev, "_leftjog"), (column._next, "_rightjog")):
                mos = None if neighbour is None else getattr(neighbour, kind)
                if mos is None:
                    continue
                box = mos._unplaced.bounds(mask=active.mask)
                if kind == "_nmos":
                    short = mos._y + box.top < edge - EPSILON
                else:
                    short = mos._y + box.bottom > edge + EPSILON
                if short:
                    setattr(column, side, True)


class FingerHalvesLayout(DividerLayout):
    """The plain divider drawn once for each finger, side by side.

    Finger 0 of every device lies in the first copy of the plain layout
    and finger 1 in the second, and the copies share every net but the
    feedback's inner nodes. The rails join the supplies. Metal1 and poly
    cannot cross a copy, so every shared signal net is joined on a Metal2
    track of its own (see add_joins). Only the first copy carries the CLK
    and Q pins.
    """

    def __init__(self, *, name, fab, widths, tracks):
        self._index = None
        self._copies = None
        self._nets = None
        super().__init__(name=name, fab=fab, widths=widths, spec=LatchSpec())
        self.joins = self.add_joins(tracks) if tracks else {}

    def add_joins(self, tracks):
        """Join each shared net of the two copies on a Metal2 track of its own.

        A Via1 lands on one Metal1 column of the net in each copy, the one
        nearest the other copy that reaches the track, so each track is as
        short as it can be. tracks gives the heights in um that may be used.
        Return the net names with their track and the two Via1 x.
        """
        prims = self.tech.primitives
        metal1, via1, metal2 = prims["Metal1"], prims["Via1"], prims["Metal2"]
        split = self._gap._x
        margin = 0.5 * VIA1 + M2_ENDCAP + M2_SPACE
        width = self.layout.boundary.right

        # Find the tracks that each net's columns reach in both copies
        options, ends = {}, {}
        for name, net in self.shared_nets.items():
            if name in RAIL_NETS or name in self.inner_nets:
                continue
            rects = [shape.shape.bounds for shape in
                     self.layout.filter_polygons(net=net, mask=metal1.mask, split=True)]
            reached = track_ends(landings(rects, margin, split),
                                 landings(rects, split, width - margin), tracks)
            if not reached:
                raise JoinError(f"{self.name}: net {name} reaches no common track in both copies")
            options[name], ends[name] = set(reached), reached

        # Draw a Via1 at each end and the track between them
        joins = {}
        for name, y in sorted(assign_tracks(options).items()):
            net = self.shared_nets[name]
            x_left, x_right = ends[name][y]
            for x in (x_left, x_right):
                self.layouter.add_wire(net=net, wire=via1, x=x, y=y,
                                       bottom_enclosure="tall", top_enclosure="wide")
            reach = 0.5 * VIA1 + M2_ENDCAP
            self.layouter.add_wire(net=net, wire=metal2, shape=geo.Rect(
                left=x_left - reach, bottom=y - 0.5 * M2_HEIGHT,
                right=x_right + reach, top=y + 0.5 * M2_HEIGHT,
            ))
            joins[name] = (y, x_left, x_right)
        return joins

    def _named(self, name):
        """An element's name with its copy's finger"""
        return name if self._index is None else f"{name}_f{self._index}"

    def build_generator(self):
        ckt = self.circuit
        shared = {}

        # Give each finger the shared nets once and its own inner nodes
        def new_net(*, name, external):
            wanted = finger_net(name, self._index)
            if wanted not in shared:
                shared[wanted] = ckt.new_net(name=wanted, external=external)
            return shared[wanted]

        # DividerLayout makes each net by name, so while a copy is drawn the
        # circuit is a stand-in that hands the second copy the first one's nets
        class Nets:
            def __getattr__(self, attribute):
                return new_net if attribute == "new_net" else getattr(ckt, attribute)

        # Draw each finger's copy and keep its parts
        self._copies = []
        self._nets = Nets()
        for index in range(FINGERS):
            self._index = index
            DividerLayout.build_generator(self)
        self._index = None
        first, second = self._copies

        # Part the two copies by a diffusion gap and merge their rows by height
        self._gap = gap = self.activecolumn(name="halves_gap", connect=False, elements=())
        polyrows = tuple(
            self.multipolyrow(name=f"prow{i}", rows=(*a, *b))
            for i, (a, b) in enumerate(zip(first["polyrows"], second["polyrows"]))
        )
        m1rows = tuple(
            self.multim1row(name=f"m1row{i}", rows=(*a, *b))
            for i, (a, b) in enumerate(zip(first["m1rows"], second["m1rows"]))
        )
        self.shared_nets = shared
        self.inner_nets = {finger_net(name, index) for name in INNER_NETS for index in range(FINGERS)}
        self.layout_constraints = ContactHeightConstraints(
            cell=self,
            activecolumns=(*first["activecolumns"], gap, *second["activecolumns"]),
            polyrows=polyrows, m1rows=m1rows,
            m1columns=(*first["m1columns"], *second["m1columns"]),
        )
        return self.layout_constraints

    @property
    def circuit(self):
        if self._index is not None:
            return self._nets
        return super().circuit

    def constraints(self, **parts):
        """Keep a copy's parts while copies are drawn"""
        if self._index is None:
            return super().constraints(**parts)
        self._copies.append({key: tuple(value) for key, value in parts.items()})
        return None

    # Keep the pins in the first copy; the second copy's pin columns are plain Metal1
    def m1pin(self, *, name, **arguments):
        if self._index:
            return super().m1column(name=self._named(name), **arguments)
        return super().m1pin(name=self._named(name), **arguments)


# Name every element after its copy's finger
def _renamed(factory):
    def method(self, *, name, **arguments):
        return getattr(DividerLayout, factory)(self, name=self._named(name), **arguments)
    method.__name__ = factory
    return method


for _factory in (
    "signal_nsd", "vss_sd", "signal_psd", "vdd_sd", "nmos", "pmos", "polypad", "polyknot",
    "m1knot", "activecolumn", "polyrow", "multipolyrow", "m1row", "multim1row", "m1column",
    "multim1column",
):
    setattr(FingerHalvesLayout, _factory, _renamed(_factory))
