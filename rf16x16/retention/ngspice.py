import ctypes
import os
from ctypes import CFUNCTYPE, POINTER, Structure, c_bool, c_char_p, c_double, c_int, c_short, c_void_p
from pathlib import Path

import numpy as np

OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class SpiceError(Exception):
    pass


class _Vector(Structure):
    _fields_ = [("name", c_char_p), ("type", c_int), ("flags", c_short),
                ("real", POINTER(c_double)), ("complex", POINTER(c_double)), ("length", c_int)]


_PRINT = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_STATUS = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_EXIT = CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)
_RUNNING = CFUNCTYPE(c_int, c_bool, c_int, c_void_p)


class Session:
    """One circuit in libngspice. Every command that ngspice answers with an error raises.

    The library and its compiled models load once a process; each session sources its own deck.
    """
    library = None
    current = None

    def __init__(self, deck, log=None):
        self.lines = []
        self.errors = []
        self.log = Path(log) if log else None
        if Session.library is None:
            self._load()
        Session.current = self
        self.command("destroy all")
        self.command(f"source {Path(deck).resolve()}")

    def _load(self):
        try:
            library = ctypes.CDLL("libngspice.so")
        except OSError as error:
            raise SpiceError(f"libngspice: {error}") from None
        library.ngGet_Vec_Info.restype = POINTER(_Vector)
        library.ngSpice_CurPlot.restype = c_char_p
        # ngspice keeps the callbacks for the life of the process
        Session.callbacks = (_PRINT(Session._dispatch_print), _STATUS(lambda *_: 0), _EXIT(Session._dispatch_exit),
                             _RUNNING(lambda *_: 0))
        library.ngSpice_Init(Session.callbacks[0], Session.callbacks[1], Session.callbacks[2], None, None,
                             Session.callbacks[3], None)
        Session.library = library
        self.command("set num_threads=1")
        models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        for name in OSDI:
            if not (models / name).is_file():
                raise SpiceError(f"missing compiled model {models / name}")
            self.command(f"osdi {models / name}")

    @staticmethod
    def _dispatch_print(text, ident, user):
        return Session.current._print(text, ident, user) if Session.current else 0

    @staticmethod
    def _dispatch_exit(status, unload, quit, ident, user):
        return Session.current._exit(status, unload, quit, ident, user) if Session.current else 0

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        # ngspice warns of each failed convergence aid before it tries the next, so only errors count
        if line.startswith("stderr") and ("rror" in line or "aborted" in line or "singular" in line):
            self.errors.append(line)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.errors.append(f"ngspice quit with status {status}")
        return 0

    def command(self, text):
        before = len(self.errors)
        status = Session.library.ngSpice_Command(text.encode())
        if self.log:
            with self.log.open("a") as log:
                log.write(f"> {text}\n" + "".join(line + "\n" for line in self.lines))
            self.lines.clear()
        if status != 0 or len(self.errors) > before:
            raise SpiceError(f"{text}: " + ("; ".join(self.errors[before:]) or f"status {status}"))

    def plot(self):
        return Session.library.ngSpice_CurPlot().decode()

    def vector(self, name):
        pointer = Session.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SpiceError(f"no vector {name}")
        vector = pointer.contents
        if vector.length <= 0:
            raise SpiceError(f"vector {name} is empty")
        if vector.real:
            return np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()
        pairs = np.ctypeslib.as_array(vector.complex, shape=(2 * vector.length,)).copy()
        return pairs[0::2] + 1j * pairs[1::2]
