from .waveform import WaveformError, average, crossings, mean_frequency, period_scatter, periods, read_wrdata
from .settling import excursion, settle_cycles, settle_time, start_time
from .runs import clock_edges, emit, locked_frequency, log_value, run_path, supply
