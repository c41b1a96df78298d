RF_HZ = 1.9e9
LO_HZ = 1.85e9
IF_HZ = 50e6
SUM_HZ = 3.75e9

# SINGLE-TONE WINDOW
WINDOW_START = 40e-9
WINDOW_LENGTH = 40e-9

# TWO-TONE WINDOW
TWO_TONE_LENGTH = 200e-9
TWO_TONE_FUNDAMENTALS_HZ = (50e6, 60e6)
TWO_TONE_IM3_HZ = (40e6, 70e6)

# Linear interpolation of a 3.75 GHz tone loses under 0.05 dB at this raw step, so a
# coarser simulator step is refused rather than measured.
MAX_RAW_STEP = 10e-12

# SECOND-ORDER INTERCEPT
# Every tone and product of the blockers lies on a 25 MHz grid, so a 40 ns window holds whole periods.
BLOCKER_HZ = (1.975e9, 2.025e9)
BLOCKER_WINDOW_START = 80e-9
