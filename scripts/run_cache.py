import fcntl
import hashlib
import json
import os
import re
import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path

# One sign-off run simulates some decks more than once: benches model and drift measure the same
# blocks at the same corner, and a planted fault reruns a bench whose decks mostly leave the
# patched cell out. Such a deck's results are taken from its first run. The key holds the deck,
# every project file it reads, and only the subcircuits that it instantiates, so a deck that
# reaches a changed cell, at any depth, is run again. The store's path is absolute, so a fault's
# copy of the project reads and writes the same store: its decks that reach the patched cell key
# differently and are simulated, and the others are the very decks of the unpatched run.
VERSION = "1"
INCLUDES = (".include", ".inc", ".lib")
KEPT = ".keep.json"
FIXED = "defined in"


class CacheError(RuntimeError):
    pass


# NETLIST TEXT
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def instance_target(line):
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower() if len(words) > 1 else None


def defined_names(path):
    names = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.append(words[1].lower())
    return names


def file_stamp(path):
    state = path.stat()
    return f"{path}:{state.st_size}:{state.st_mtime_ns}"


def file_digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


class Netlist:
    def __init__(self, folder, fixed_roots):
        self.folder = Path(folder)
        self.fixed_roots = [Path(root).resolve() for root in fixed_roots]
        self.top = []
        self.subckts = {}
        self.files = set()

    def is_fixed(self, path):
        return any(root == path or root in path.parents for root in self.fixed_roots)

    def resolve(self, word):
        path = Path(word.strip("'\""))
        return (path if path.is_absolute() else self.folder / path).resolve()

    def read(self, text, source="deck"):
        depth, name, body = 0, None, []
        for line in logical_lines(text):
            head = line.split()[0].lower()
            if head == ".subckt":
                if depth == 0:
                    name, body = line.split()[1].lower(), []
                depth += 1
            if depth:
                body.append(line)
                if head == ".ends":
                    depth -= 1
                    if depth == 0:
                        # ngspice keeps the first definition of a name and ignores the others
                        self.subckts.setdefault(name, "\n".join(body))
                continue
            if head in INCLUDES and len(line.split()) > 1:
                self.include(line, source)
            else:
                self.top.append(line)
        if depth:
            raise CacheError(f"{source} leaves .subckt {name} open")

    def include(self, line, source):
        words = line.split()
        path = self.resolve(words[1])
        if not path.is_file():
            raise CacheError(f"{source} includes {words[1]}, which is not a file")
        if self.is_fixed(path):
            # A kit file read again redefines nothing, so a second include is left out. Its
            # subcircuits come first, so a later copy of one (a kit cell in the cells file) is
            # ignored by ngspice and left out of the key.
            stamp = f"{words[0].lower()} {file_stamp(path)} {' '.join(words[2:])}"
            if stamp not in self.top:
                self.top.append(stamp)
                for name in defined_names(path):
                    self.subckts.setdefault(name, f"{FIXED} {stamp}")
        elif path not in self.files:
            self.files.add(path)
            self.top.append(f"{words[0].lower()} {path.name}")
            self.read(path.read_text(), str(path))

    def reached(self):
        names, pending = set(), [line for line in self.top if line[0].lower() == "x"]
        while pending:
            target = instance_target(pending.pop())
            if target and target not in names and target in self.subckts:
                names.add(target)
                if self.subckts[target].startswith(FIXED):
                    continue
                body = self.subckts[target].splitlines()[1:]
                pending += [line for line in body if line[0].lower() == "x"]
        return sorted(names)

    def read_files(self):
        """Digests of other files that the hashed text names, such as a PWL or a d_cosim source,
        each under the name the text gives it."""
        found = {}
        words = re.split(r"[\s=()'\",]+", "\n".join(self.top + [self.subckts_text()]))
        for word in words:
            if "/" not in word and "." not in word:
                continue
            try:
                path = self.resolve(word)
                if not path.is_file() or path in self.files:
                    continue
            except (OSError, ValueError):
                continue
            found[word] = file_stamp(path) if self.is_fixed(path) else file_digest(path)
        return found

    def subckts_text(self):
        return "\n".join(self.subckts[name] for name in self.reached())


def deck_key(deck, folder, fixed_roots, context=""):
    netlist = Netlist(folder, fixed_roots)
    netlist.read(deck)
    hashed = hashlib.sha256()
    for part in (VERSION, context, "\n".join(netlist.top), netlist.subckts_text(),
                 json.dumps(netlist.read_files(), sort_keys=True)):
        hashed.update(part.encode())
        hashed.update(b"\0")
    return hashed.hexdigest()


# STORE
def snapshot(folder):
    return {path.name: (path.stat().st_size, path.stat().st_mtime_ns)
            for path in Path(folder).iterdir() if path.is_file()}


@contextmanager
def claimed(cache, key):
    """Holds KEY's lock, so that a second bench asking for a deck in flight waits for it."""
    cache.mkdir(parents=True, exist_ok=True)
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield cache / key
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def fetch(entry, folder):
    """The stored log after copying the stored outputs into FOLDER, or None if nothing is stored."""
    manifest = entry / KEPT
    if not manifest.is_file():
        return None
    kept = json.loads(manifest.read_text())
    for name in kept["outputs"]:
        stored = entry / "outputs" / name
        if not stored.is_file():
            raise CacheError(f"stored run {entry.name} lacks its output {name}")
        shutil.copyfile(stored, Path(folder) / name)
    return kept["log"]


def store(entry, folder, before, log, skipped):
    after = snapshot(folder)
    outputs = sorted(name for name, state in after.items()
                     if name not in skipped and before.get(name) != state)
    staging = Path(tempfile.mkdtemp(prefix=f".{entry.name}.", dir=entry.parent))
    (staging / "outputs").mkdir()
    for name in outputs:
        shutil.copyfile(Path(folder) / name, staging / "outputs" / name)
    (staging / KEPT).write_text(json.dumps({"log": log, "outputs": outputs}))
    if entry.exists():
        shutil.rmtree(entry)
    os.rename(staging, entry)
