from pathlib import Path

from blocks.gyrator import devices

ROOT = Path(__file__).resolve().parents[3]
TABLE = Path(__file__).resolve().parents[1] / "gmid" / "gmid.csv"
LOCK = ROOT / "signoff" / "gyrator.limits.toml"
NETLISTS = ROOT / "build" / "netlists"
BUILD = ROOT / "build" / "sizing"
BENCHES = ROOT / "benches"
MEASURED = ROOT / "build" / "signoff" / "gyrator" / "spec" / "values.csv"

IBIAS = (1.0e-6, 2.67e-6)
FREQUENCY = 100e3
VCM_RATIO = 0.36
NOMINAL = ("tt", 27.0)

OFFSET_LIMIT = 3.9e-3
GM_MISMATCH_LIMIT = 0.75e-2
PHASE_LIMIT = 0.015
HEADROOM_LIMIT = 0.050
SYSTEMATIC_LIMIT = 0.5e-3
SUPPLY_LIMIT = 40e-6
GM_TOLERANCE = 0.15
SUPPLY_TOLERANCE = 0.15

WORKERS = 4
SWITCH = devices.SWITCH
SWITCH_VDS = 1e-3

# GROUPS BY ROLE
PAIR_OUT = "pair_out"
PAIR_REPLICA = "pair_rep"
TAIL = "tail"
SINK = "sink_out"
SINK_REPLICA = "sink_rep"
SOURCE = "src_out"
SOURCE_CASCODE = "srcc_out"
DIODE = "diode"
TRANSLATION = "trans"
PMOS_REFERENCE = "pref"
REPLICA_TAIL = "rtail"
REPLICA_PAIR = "rpair"
REPLICA_SINK = "rsink"
REPLICA_SOURCE = "rsrc"
FEEDS = ("feed_nf", "feed_pc")  # bias branches of the cascode gate lines

# SIGN-OFF BENCHES AND SPEC ROWS AT EACH IBIAS END
OFFSET_BENCHES = ("offset", "offset_high")
GM_BENCHES = ("gm", "gm_high")
OFFSET_ROWS = ("offset", "offset_high")
GM_ROWS = ("gm_mismatch", "gm_mismatch_high")
SUPPLY_ROW = "supply"
