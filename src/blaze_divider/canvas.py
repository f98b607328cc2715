"""Row canvas"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Canvas:
    """Row numbers of one library; bd12 will be a second instance."""

    library: str
    kit: str
    nmos: str
    pmos: str
    model_nmos: str
    model_pmos: str
    site: str
    site_width: float
    cell_height: float
    m1_pitch: float
    grid_x0: float
    grid_y0: float
    rail_width: float
    nwell_edge: float
    gate_length: float
    nmos_min_width: float
    pmos_min_width: float
    nmos_max_width: float
    pmos_max_width: float
    device_least_width: float
    outline_layer: tuple
    vdd_typ: float
    vdd_slow: float

    @property
    def width_bounds(self) -> dict:
        """Least and greatest width in um of each device kind"""
        return {
            "nmos": (self.device_least_width, self.nmos_max_width),
            "pmos": (self.device_least_width, self.pmos_max_width),
        }

    @property
    def m1_tracks(self) -> int:
        return round(self.cell_height / self.m1_pitch)

    def grid_xs(self, width: float) -> list:
        """Vertical routing grid lines inside a cell of this width"""
        count = round(width / self.site_width)
        return [round(self.grid_x0 + self.site_width * i, 6) for i in range(count)]

    def grid_ys(self) -> list:
        """Horizontal routing grid lines inside a cell"""
        return [round(self.grid_y0 + self.m1_pitch * j, 6) for j in range(self.m1_tracks)]

    def sites(self, width: float) -> int:
        """Whole sites in a width; refuses a width off the site grid"""
        count = round(width / self.site_width)
        if abs(count * self.site_width - width) > 1e-6 or count < 1:
            raise ValueError(
                f"width {width} um is not a whole number of {self.site_width} um sites"
            )
        return count


# The gate length is 0.45 um for both devices, the kit's least for the thick-oxide NMOS.
# The greatest widths are what one active column of the 6.72 um row holds; a wider
# device will need fingers in adjacent columns. The least is the kit's for both devices.
bd33 = Canvas(
    library="bd33",
    kit="ihp-sg13g2",
    nmos="sg13g2_hv_nmos",
    pmos="sg13g2_hv_pmos",
    model_nmos="sg13_hv_nmos",
    model_pmos="sg13_hv_pmos",
    site="bd33_site",
    site_width=0.48,
    cell_height=6.72,
    m1_pitch=0.42,
    grid_x0=0.24,
    grid_y0=0.21,
    rail_width=1.22,
    nwell_edge=2.94,
    gate_length=0.45,
    nmos_min_width=0.76,
    pmos_min_width=0.76,
    nmos_max_width=0.81,
    pmos_max_width=1.57,
    device_least_width=0.30,
    outline_layer=(189, 4),
    vdd_typ=3.3,
    vdd_slow=3.0,
)

CANVASES = {"bd33": bd33}
