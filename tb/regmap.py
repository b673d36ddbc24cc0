"""Register map of fostile_logic's APB block, byte addresses of 32-bit registers."""

N_MIN = 6
N_MAX = 12
BANDS = 16

REGISTERS = {
    "CTRL": (0x00, {"n": (0, 4), "prop_sel": (4, 3)}),
    "CMD": (0x04, {"start": (0, 1), "search": (1, 1)}),
    "STATUS": (0x08, {"lock": (0, 1), "lol": (1, 1), "ref_lost": (2, 1), "cal_fail": (3, 1),
                      "busy": (4, 1), "pending": (5, 1), "good": (6, 1)}),
    "LIVE": (0x0C, {"word": (0, 10), "band": (16, 4), "n": (24, 4)}),
    "STATE": (0x10, {"state": (0, 4), "prop_sel": (4, 3), "watchdog": (8, 8)}),
}

for ratio in range(N_MIN, N_MAX + 1):
    REGISTERS["WORD%d" % ratio] = (0x20 + 4 * (ratio - N_MIN),
                                   {"fine": (0, 10), "band": (16, 4), "valid": (31, 1)})

for boundary in range(BANDS - 1):
    REGISTERS["STEP%d" % boundary] = (0x40 + 4 * boundary, {"step": (0, 10), "valid": (31, 1)})

WRITABLE = {"CTRL", "CMD"}

RESET = {"CTRL": 12 | 3 << 4}


def address(name):
    return REGISTERS[name][0]


def field(name, field_name, value):
    lsb, width = REGISTERS[name][1][field_name]
    return (value >> lsb) & ((1 << width) - 1)


def pack(name, **fields):
    value = 0
    for field_name, field_value in fields.items():
        lsb, width = REGISTERS[name][1][field_name]
        if not 0 <= field_value < 1 << width:
            raise ValueError("%s.%s out of range: %r" % (name, field_name, field_value))
        value |= field_value << lsb
    return value
