"""ctypes binding of the bring-up driver library."""

import ctypes
import pathlib

LIBRARY = pathlib.Path(__file__).resolve().parent.parent / "build" / "driver" / "libfostile.so"

READ32 = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32,
                          ctypes.POINTER(ctypes.c_uint32))
WRITE32 = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
WAIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32)


class BusCallbacks(ctypes.Structure):
    _fields_ = [("read32", READ32), ("write32", WRITE32), ("wait", WAIT),
                ("context", ctypes.c_void_p)]


def load(path=LIBRARY):
    """The library with its prototypes set; a missing file raises OSError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise OSError("no driver library at %s" % path)
    library = ctypes.CDLL(str(path))
    library.fostile_result_name.restype = ctypes.c_char_p
    library.fostile_result_name.argtypes = [ctypes.c_int]
    library.fostile_handle_size.restype = ctypes.c_uint32
    library.fostile_init.argtypes = [ctypes.c_void_p, ctypes.POINTER(BusCallbacks),
                                     ctypes.c_uint32]
    for name in ("bring_up", "set_ratio"):
        getattr(library, "fostile_" + name).argtypes = [ctypes.c_void_p, ctypes.c_uint32]
    for name in ("search", "check"):
        getattr(library, "fostile_" + name).argtypes = [ctypes.c_void_p]
    for name in ("status", "reference_losses"):
        getattr(library, "fostile_" + name).restype = ctypes.c_uint32
        getattr(library, "fostile_" + name).argtypes = [ctypes.c_void_p]
    return library


def result_names(library):
    """Name of every result code that the library knows."""
    names = {}
    for code in range(16):
        name = library.fostile_result_name(code).decode()
        if name != "unknown":
            names[code] = name
    return names
