"""Design constants that benches and the model share."""

FS = 160e6             # sampling clock, Hz
F_CENTER = 40e6        # notch, fs/4
BANDWIDTH = 2e6        # channel
LEVELS = 8             # quantizer levels
IU = 5e-6              # DAC unit current, A
VFS = 0.495            # differential full-scale peak at the input, V; Rin is sized so that the DAC's 7 Iu cancels it
TRIM_CODES = 16
PERIOD = 1 / FS
