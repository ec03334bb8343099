"""Design constants that benches and the model share."""

FS = 160e6             # sampling clock, Hz
F_CENTER = 40e6        # notch, fs/4
BANDWIDTH = 2e6        # channel
LEVELS = 8             # quantizer levels
RIN = 20e3             # input resistor, ohm
IU = 5e-6              # DAC unit current, A
VFS = RIN * 7 * IU / 2 ** 0.5   # differential full-scale peak at the input, V
TRIM_CODES = 16
PERIOD = 1 / FS
