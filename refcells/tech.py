"""SKY130 rule values used by the generators, in nanometres.

Each value names its rule in the SkyWater SKY130 periphery design rules.
Where Magic draws a contact as the cut plus its enclosure, the value is the
drawn size that the kit's Magic technology checks, and the name says so.
"""

KIT = "sky130A"
GRID = 5

# npn_05v5 unit, fixed layout of the kit
NPN_DEVICE = "sky130_fd_pr__npn_05v5_W1p00L1p00"
NPN_KIT_CELL = "sky130_fd_pr__rf_npn_05v5_W1p00L1p00"
NPN_SIZE = 8620
NPN_DNWELL_INSET = 400
NPN_EMITTER = (3805, 3805, 4815, 4815)
NPN_BASE_RING = (2660, 2660, 5960, 5960)
NPN_BASE_RING_WIDTH = 290
NPN_COLLECTOR_RING = (650, 650, 7970, 7970)
NPN_COLLECTOR_RING_WIDTH = 290

# wells
DNWELL_SPACE = 6300          # dnwell.3
DNWELL_TO_NWELL = 4500       # nwell.7
NWELL_WIDTH = 840            # nwell.1
NWELL_SPACE = 1270           # nwell.2a
NWELL_OVER_NTAP = 180        # diff/tap.10
PTAP_TO_NWELL = 130          # diff/tap.11

# diffusion and tap
TAP_WIDTH = 150              # diff/tap.1
LICON = 170                  # licon.1
TAP_OVER_LICON = 120         # licon.7
LI_WIDTH = 170               # li.1
LI_SPACE = 170               # li.3
LI_OVER_LICON = 80           # li.5

# metal 1
MCON = 170                   # mcon.1
M1_OVER_MCON = 30            # met1.4
M1_OVER_MCON_END = 60        # met1.5
M1_WIDTH = 140               # met1.1
M1_SPACE = 140               # met1.2
M1_AREA = 83000              # met1.6, in nm2 / 1000

# via 1 and metal 2
VIA1 = 260                   # via.1a + 2 * via.4a, as Magic draws it
VIA1_END = 30                # via.5a - via.4a, and met2.5 - met2.4
M2_WIDTH = 140               # met2.1
M2_SPACE = 140               # met2.2

# via 2 and metal 3
VIA2 = 280                   # via2.1a + 2 * via2.4, as Magic draws it
VIA2_END = 45                # via2.4a - via2.4
M3_OVER_VIA2 = 25            # met3.4
M3_WIDTH = 300               # met3.1
M3_SPACE = 300               # met3.2


def on_grid(value):
    return value % GRID == 0


def snap(value):
    return GRID * round(value / GRID)
