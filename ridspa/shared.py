# =============================================================================
# shared.py   one ngspice session through libngspice
# =============================================================================
import ctypes
import ctypes.util
import os

from . import MeasurementError

LIBRARY_NAMES = ("/usr/local/lib/libngspice.so", "libngspice.so.0", "libngspice.so")

SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)


def load_library():
    found = ctypes.util.find_library("ngspice")
    for name in (os.environ.get("NGSPICE_LIBRARY"), *LIBRARY_NAMES, found):
        if not name:
            continue
        try:
            return ctypes.CDLL(name)
        except OSError:
            continue
    raise MeasurementError("libngspice cannot be loaded")


class Session:
    """A simulator kept alive across alterparam, reset and tran commands.

    Every line ngspice prints is kept in `log`. A command whose output holds
    an error line, or a simulator that asks to exit, raises.
    """

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.lines = []
        self.exited = False
        self.library = load_library()
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.restype = ctypes.c_int
        self._print = SEND_CHAR(self._on_print)
        self._status = SEND_STAT(lambda text, ident, user: 0)
        self._exit = CONTROLLED_EXIT(self._on_exit)
        status = self.library.ngSpice_Init(self._print, self._status, self._exit, None, None, None, None)
        if status != 0:
            raise MeasurementError(f"ngSpice_Init returned {status}")

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = True
        self.log.write(f"simulator asked to exit with status {status}\n")
        return 0

    def command(self, text):
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        output = self.lines[start:]
        errors = [line for line in output
                  if line.startswith("stderr") and ("rror" in line or "aborted" in line
                                                    or "too small" in line)]
        if status != 0 or errors or self.exited:
            raise MeasurementError(f"'{text}' failed: " + ("; ".join(errors) or f"status {status}"))
        return [line.split(" ", 1)[-1] for line in output]

    def close(self):
        self.log.close()
