# =============================================================================
# port.py  timing constants of the WADIQ port
# =============================================================================

UI          = 390.625e-12
PERIOD      = 4 * UI        # 640 MHz forwarded clock
BYTE_PERIOD = 8 * UI        # clk320 and rxclk320
WORD_PERIOD = 32 * UI       # 80 MHz word strobe

LANES       = 16
BYTE_BITS   = 8
SAMPLERS    = 4

REF_CODES   = 64
DELAY_CODES = 512
DELAY_BITS  = 9
RESET_REF   = 24            # reset code of every ref_dac, clock lanes included
RESET_CODE  = 256           # reset code of every delay line
