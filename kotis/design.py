THRESHOLDS_C = (60, 70, 80, 90, 100, 110)  # flag[0] to flag[5]
LOW_THRESHOLDS_C = (60, 70, 80)            # compared with the fold asserted
CALIBRATION_C = 95.0

TAP0_V = 0.420   # ladder tap 0 at vref = 1.0 V
PITCH_V = 0.002  # one tap, one LSB of either trim field

LOGIC_HIGH = 0.7  # share of the supply above which a node reads 1
LOGIC_LOW = 0.3   # and below which it reads 0
