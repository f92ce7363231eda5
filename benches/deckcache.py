"""Store of ngspice runs shared by the benches of one build, keyed by what the run reads.

The lane and the model bench characterise the same blocks at the same corner, and a cold
corner's 105 C condition is the hot corner's own condition, so the same deck runs more than once
in one sign-off. Each run's deck is keyed by its text with every included file replaced by that
file's own key, whole-line comments dropped and its output files named by their order, together
with the ngspice version and the device model library that .spiceinit loads. A run that another
bench of the build has made with the same key is read back in place of running again.

A run enters the store only after it has passed the caller's checks, so a failed, collapsed or
unchecked run is never read back. Two benches that want the same key at once take a file lock:
one runs, the other waits and reads.
"""

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

INCLUDE = re.compile(r'^\s*\.(include|inc|lib)\s+("?)([^"\s]+)\2(.*)$', re.IGNORECASE)
OSDI = re.compile(r'^\s*osdi\s+("?)([^"\s]+)\1\s*$', re.IGNORECASE)
META = "meta.json"


class CacheError(RuntimeError):
    pass


def _digest(*parts):
    h = hashlib.sha256()
    for part in parts:
        h.update(part.encode() if isinstance(part, str) else part)
        h.update(b"\0")
    return h.hexdigest()


class DeckCache:
    """Runs keyed by deck and inputs, stored under folder."""

    def __init__(self, folder, version=None):
        self.folder = Path(folder)
        self._version = version
        self._files = {}
        self._lock = threading.Lock()

    # Keys

    def version(self):
        if self._version is None:
            try:
                done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
            except (OSError, subprocess.TimeoutExpired) as error:
                raise CacheError(f"ngspice -v did not run: {error}") from None
            lines = [line for line in done.stdout.splitlines() if "ngspice" in line.lower()]
            if done.returncode != 0 or not lines:
                raise CacheError("ngspice -v printed no version")
            self._version = "\n".join(lines)
        return self._version

    def file_key(self, path):
        """Key of an included file: its text with its own includes keyed, comments dropped."""
        path = Path(path)
        try:
            stat = path.stat()
        except OSError:
            raise CacheError(f"included file {path} is missing") from None
        stamp = (str(path.resolve()), stat.st_mtime_ns, stat.st_size)
        with self._lock:
            if stamp in self._files:
                return self._files[stamp]
        if path.suffix == ".osdi":
            key = _digest("osdi", path.read_bytes())
        else:
            key = _digest("file", self.canonical(path.read_text(errors="replace"), path.parent))
        with self._lock:
            self._files[stamp] = key
        return key

    def canonical(self, text, base, outputs=()):
        """Deck text as ngspice reads it: includes by key, no comment lines, outputs by order."""
        lines = []
        for line in text.splitlines():
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            found = INCLUDE.match(line)
            if found:
                target = Path(found.group(3))
                if not target.is_absolute():
                    target = Path(base) / target
                line = f".{found.group(1).lower()} @{self.file_key(target)}{found.group(4)}"
            for number, output in enumerate(outputs):
                line = re.sub(rf"(?<![\w.]){re.escape(output)}(?![\w.])", f"@output{number}", line)
            lines.append(line.rstrip())
        return "\n".join(lines)

    def init_key(self, workdir):
        """Key of the .spiceinit that ngspice reads in the run's folder, if there is one."""
        path = Path(workdir) / ".spiceinit"
        if not path.exists():
            return ""
        lines = []
        for line in path.read_text(errors="replace").splitlines():
            found = OSDI.match(line)
            lines.append(f"osdi @{self.file_key(found.group(2))}" if found else line.strip())
        return "\n".join(lines)

    def key(self, deck_text, workdir, outputs):
        return _digest(self.version(), self.init_key(workdir),
                       self.canonical(deck_text, workdir, outputs), str(len(outputs)))

    # Runs

    def entry(self, key, count):
        """The stored run of key, or None if it is absent or incomplete."""
        folder = self.folder / key
        try:
            meta = json.loads((folder / META).read_text())
        except (OSError, json.JSONDecodeError):
            return None
        if meta.get("outputs") != count or not isinstance(meta.get("cpu"), (int, float)):
            return None
        if not (folder / "log").is_file() or not all((folder / f"output{n}").is_file() for n in range(count)):
            return None
        return meta

    def run(self, deck_text, name, workdir, outputs, execute):
        """Run a deck once for every bench of the build.

        execute() runs the deck in workdir, writing {name}.log and the outputs, checks the run and
        returns its CPU seconds; it raises if the run fails. Returns (CPU seconds spent here, CPU
        seconds of the stored run or None when it ran here).
        """
        workdir = Path(workdir)
        key = self.key(deck_text, workdir, outputs)
        self.folder.mkdir(parents=True, exist_ok=True)
        with open(self.folder / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            try:
                meta = self.entry(key, len(outputs))
                if meta is not None:
                    (workdir / f"{name}.sp").write_text(deck_text)
                    shutil.copyfile(self.folder / key / "log", workdir / f"{name}.log")
                    for number, output in enumerate(outputs):
                        shutil.copyfile(self.folder / key / f"output{number}", workdir / output)
                    return 0.0, float(meta["cpu"])
                cpu = execute()
                self.store(key, workdir / f"{name}.log", [workdir / output for output in outputs], cpu, name)
                return cpu, None
            finally:
                fcntl.flock(lock, fcntl.LOCK_UN)

    def store(self, key, log, outputs, cpu, name):
        staging = self.folder / f"{key}.{os.getpid()}.{threading.get_ident()}.part"
        shutil.rmtree(staging, ignore_errors=True)
        staging.mkdir()
        shutil.copyfile(log, staging / "log")
        for number, output in enumerate(outputs):
            shutil.copyfile(output, staging / f"output{number}")
        (staging / META).write_text(json.dumps({"cpu": cpu, "outputs": len(outputs), "name": name}))
        shutil.rmtree(self.folder / key, ignore_errors=True)
        os.rename(staging, self.folder / key)
