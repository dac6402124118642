from blocks.gyrator.sizing.balance import buffer_offset, supply_agrees, supply_within, systematic_failures
from blocks.gyrator.sizing.bench import (
    NODES, OTA_NETS, PARAMETERS, OperatingPoint, bench, check_netlist, expected_devices, instances, parse_output,
    simulate, subcircuit,
)
from blocks.gyrator.sizing.config import (
    BENCHES, BUILD, FREQUENCY, GM_BENCHES, GM_MISMATCH_LIMIT, GM_ROWS, GM_TOLERANCE, HEADROOM_LIMIT, IBIAS, LOCK,
    MEASURED, NETLISTS, NOMINAL, OFFSET_BENCHES, OFFSET_LIMIT, OFFSET_ROWS, PHASE_LIMIT, ROOT, SUPPLY_LIMIT, SUPPLY_ROW,
    SUPPLY_TOLERANCE, SWITCH, SYSTEMATIC_LIMIT, TABLE, WORKERS,
)
from blocks.gyrator.sizing.currents import Currents, currents, device_table, group
from blocks.gyrator.sizing.errors import MeasurementError, SizingError, TableError
from blocks.gyrator.sizing.gmid import COLUMNS, QUANTITIES, GmIdTable, GmPrediction, curve_key, gm_agrees, predict_gm
from blocks.gyrator.sizing.headroom import exemptions, headroom_failures, margins
from blocks.gyrator.sizing.kit import CROSSINGS, Corner, kit_file, lock_corners, models_path, pdk_root
from blocks.gyrator.sizing.matching import (
    GmBudget, OffsetBudget, Term, gm_mismatch_budget, offset_budget, pair_difference, pelgrom, threshold_sigma,
)
from blocks.gyrator.sizing.measured import (
    Spread, bench_ibias, check_fresh, measured_rows, measured_spread, measured_value, spice_number,
)
from blocks.gyrator.sizing.phase import PhaseBudget, excess_phase, node_capacitance, node_conductance, simulated_lag
from blocks.gyrator.sizing.report import main
from blocks.gyrator.sizing.verdict import LISTED_MISSES, Outcome, greatest, least, status, verdict
from jerboa.spice import NgspiceError, check_log, number, run_ngspice
