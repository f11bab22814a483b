# ------------------------------------------------------------------------------------------
# spice.py - the ngspice runner, its cache and result parsing
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import hashlib
import math
import os
import re
import shutil
import socket
import subprocess
from collections.abc import Callable
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import templates

RESULTS = "results.txt"
DONE = "irna-done"

# Progress only: how often a running session's result file is counted
POLL_SECONDS = 5

# An aborted transient prints only the last two of these, yet reaches the closing marker
ABORT_WORDS = ("Error", "error:", "failed", "singular", "aborted", "Timestep too small",
               "trouble with node")

# A cache entry keeps every file its session wrote in this folder
WRITTEN = "written"

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
set noaskquit
"""


class SpiceError(Exception):
    pass


# ------------------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------------------

def render(template: str, **values) -> str:
    try:
        return templates.render(template, **values)
    except templates.TemplateValueError as error:
        raise SpiceError(str(error)) from None


# ------------------------------------------------------------------------------------------
# Result parsing
# ------------------------------------------------------------------------------------------

@dataclass
class Record:
    tag: str
    fields: dict

    def __getitem__(self, key):
        return self.fields[key]


@dataclass
class Schema:
    """Result lines a deck may print: tag -> {field: type}."""
    records: dict
    stop_field: str | None = "tstop_ps"
    end_field: str | None = "tend_ps"


def check_log(text: str, origin: str) -> None:
    for number_, line in enumerate(text.splitlines(), 1):
        for word in ABORT_WORDS:
            if word in line:
                raise SpiceError(f"{origin}: line {number_} reports '{word}': {line.strip()}")


def parse_results(text: str, schema: Schema, origin: str) -> list[Record]:
    lines = text.splitlines()
    if not lines or lines[-1].strip() != DONE:
        raise SpiceError(f"{origin}: closing marker '{DONE}' missing")
    records = []
    for number_, line in enumerate(lines[:-1], 1):
        words = line.split()
        if not words or words[0] not in schema.records:
            raise SpiceError(f"{origin}: unparsed result line {number_}: {line.strip()!r}")
        types = schema.records[words[0]]
        values = {}
        for word in words[1:]:
            key, sep, value = word.partition("=")
            if not sep or key not in types:
                raise SpiceError(f"{origin}: line {number_} has an unknown field {word!r}")
            if types[key] is float:
                try:
                    parsed = float(value)
                except ValueError:
                    raise SpiceError(f"{origin}: line {number_} field {key} is not a number: "
                                     f"{value!r}") from None
                if not math.isfinite(parsed):
                    raise SpiceError(f"{origin}: line {number_} field {key} is {value}")
                values[key] = parsed
            else:
                values[key] = value
        missing = [key for key in types if key not in values]
        if missing:
            raise SpiceError(f"{origin}: line {number_} lacks {', '.join(missing)}")
        stop, end = schema.stop_field, schema.end_field
        if stop in values and end in values:
            # t_end is printed with six digits, so allow one part in 1e5
            if values[end] < values[stop] * (1 - 1e-5):
                raise SpiceError(f"{origin}: line {number_} transient stopped at "
                                 f"{values[end]} ps of {values[stop]} ps")
        records.append(Record(words[0], values))
    return records


def check_counts(records: list[Record], counts: dict[str, int] | None, origin: str) -> list[Record]:
    for tag, expected in (counts or {}).items():
        found = sum(record.tag == tag for record in records)
        if found != expected:
            raise SpiceError(f"{origin}: {found} {tag} lines, {expected} expected")
    return records


# ------------------------------------------------------------------------------------------
# Runner and cache
# ------------------------------------------------------------------------------------------

@lru_cache(maxsize=None)
def ngspice_version(binary: str = "ngspice") -> str:
    if not shutil.which(binary):
        raise SpiceError(f"{binary} is not on PATH")
    result = subprocess.run([binary, "--version"], capture_output=True, text=True)
    if result.returncode != 0:
        raise SpiceError(f"{binary} --version failed: {result.stderr.strip()}")
    return result.stdout.strip()


# A path may be quoted; a .lib line with no second word opens a section of a library file
INCLUDE_LINE = re.compile(r"""^(?P<card>[ \t]*\.(?:include|inc|lib))[ \t]+"""
                          r"""(?:"(?P<double>[^"\n]+)"|'(?P<single>[^'\n]+)'|(?P<bare>\S+))"""
                          r"""(?P<rest>[^\n]*)$""", re.I | re.M)

# Entries of an older key or layout never match
KEY_FORMAT = "irna cache 2"


def without_paths(text: str, base: Path) -> tuple[str, tuple[Path, ...]]:
    """The text with each include path cut out, and the files it includes in order. A
    relative path is taken from base, as ngspice takes it from the including file's folder."""
    targets = []

    def cut(match: re.Match) -> str:
        if match["card"].strip().lower() == ".lib" and not match["rest"].split():
            return match[0]
        target = Path(match["double"] or match["single"] or match["bare"])
        targets.append(target if target.is_absolute() else base / target)
        return f"{match['card']} <file {len(targets)}>{match['rest']}"

    return INCLUDE_LINE.sub(cut, text), tuple(targets)


@lru_cache(maxsize=None)
def file_parts(path: Path, stamp: tuple) -> tuple[str, tuple[Path, ...]]:
    """Digest of a file with its include paths cut out, and the files it includes."""
    body, targets = without_paths(path.read_bytes().decode(errors="replace"), path.parent)
    return hashlib.sha256(body.encode()).hexdigest(), targets


def content_digest(path: Path, known: dict, trail: tuple) -> str:
    """Digest of a file's content and, in turn, of each file it includes; a file's path never
    counts. A file met again on its own include chain stands as the number of steps back."""
    real = path.resolve()
    if real in trail:
        return f"cycle {len(trail) - trail.index(real)}"
    if real in known:
        return known[real]
    if not path.is_file():
        raise SpiceError(f"included file not found: {path}")
    stat = path.stat()
    body, targets = file_parts(real, (stat.st_mtime_ns, stat.st_size))
    digest = hashlib.sha256(body.encode())
    for target in targets:
        digest.update(content_digest(target, known, trail + (real,)).encode())
    known[real] = digest.hexdigest()
    return known[real]


def cache_key(deck: str, includes: list[Path], binary: str = "ngspice",
              folder: Path = Path(".")) -> str:
    """Key of a deck run in folder: the deck, each file that it includes or that includes
    lists, all without their paths, and the ngspice version."""
    known = {}
    body, targets = without_paths(deck, folder)
    digest = hashlib.sha256(KEY_FORMAT.encode())
    digest.update(body.encode())
    for path in [*targets, *(Path(item) for item in includes)]:
        digest.update(content_digest(path, known, ()).encode())
    digest.update(ngspice_version(binary).encode())
    return digest.hexdigest()


def listing(folder: Path) -> dict[str, tuple]:
    """Time, size and inode of each file in a folder, to tell the files a session wrote."""
    stamps = {}
    for entry in os.scandir(folder):
        if entry.is_file(follow_symlinks=False):
            stat = entry.stat(follow_symlinks=False)
            stamps[entry.name] = (stat.st_mtime_ns, stat.st_size, stat.st_ino)
    return stamps


def worker_name() -> str:
    """Machines that share a build folder can give two workers the same process id, so the
    name of a worker's run folder holds its host as well."""
    return f"{socket.gethostname()}-w{os.getpid()}"


@dataclass
class Runner:
    """Runs decks in its own folder, one ngspice session at a time. With a build folder and
    use_cache, a run that passed its checks is kept in build/cache under its key."""
    build: Path | None = None
    worker: str = field(default_factory=worker_name)
    binary: str = "ngspice"
    use_cache: bool = True
    folder: Path | None = None
    runs: int = 0
    hits: int = 0
    reporter: Callable[[str], Callable[[int, int], None] | None] | None = None

    def part(self, label: str) -> Callable[[int, int], None] | None:
        """Progress callback of one part of a job, where the job reports progress."""
        return self.reporter(label) if self.reporter else None

    @property
    def run_dir(self) -> Path:
        if self.folder is not None:
            return self.folder
        if self.build is None:
            raise SpiceError("a runner needs a build folder or a run folder")
        return self.build / "runs" / self.worker

    @property
    def cache_dir(self) -> Path | None:
        return self.build / "cache" if self.build is not None and self.use_cache else None

    def run(self, deck: str, includes: list[Path], schema: Schema, origin: str,
            counts: dict[str, int] | None = None,
            progress: Callable[[int, int], None] | None = None) -> list[Record]:
        """Runs a deck that writes results.txt, or serves it from the cache; counts gives
        the records each tag must have.

        progress, with counts, is called with the records written so far and their total.
        """
        total = sum((counts or {}).values())
        key = self.key(deck, includes)
        cached = self.cached(key, [RESULTS])
        if cached is not None:
            where = f"{origin} (cache {key[:12]})"
            records = check_counts(parse_results(cached[RESULTS], schema, where), counts, where)
        else:
            watched = (tuple(counts or ()), total, progress if total else None)
            texts, log, where, written = self.execute(deck, [RESULTS], origin, "deck", watched)
            records = check_counts(parse_results(texts[RESULTS], schema, where), counts, where)
            self.store(key, deck, log, written)
        if progress and total:
            progress(total, total)
        return records

    def outputs(self, deck: str, includes: list[Path], names: list[str], origin: str,
                stem: str = "deck") -> dict[str, str]:
        """Runs a deck, or serves it from the cache; the text of each file it must write.
        An output that is missing or empty is an error. Every other file the session wrote
        is in the run folder afterwards too, from the cache or not."""
        key = self.key(deck, includes)
        cached = self.cached(key, names)
        if cached is not None:
            return cached
        texts, log, where, written = self.execute(deck, names, origin, stem)
        for name, text in texts.items():
            if not text.strip():
                raise SpiceError(f"{where}: {name} is empty")
        self.store(key, deck, log, written)
        return texts

    # Cache

    def key(self, deck: str, includes: list[Path]) -> str | None:
        if self.cache_dir is None:
            return None
        return cache_key(deck, includes, self.binary, self.run_dir)

    def cached(self, key: str | None, names: list[str]) -> dict[str, str] | None:
        """The named outputs of a stored run, every file it wrote put back in the run folder."""
        if key is None:
            return None
        stored = self.cache_dir / key / WRITTEN
        if not all((stored / name).is_file() for name in names):
            return None
        folder = self.run_dir
        folder.mkdir(parents=True, exist_ok=True)
        for path in sorted(stored.iterdir()):
            shutil.copyfile(path, folder / path.name)
        self.hits += 1
        return {name: (stored / name).read_text() for name in names}

    def store(self, key: str | None, deck: str, log: str, written: list[str]) -> None:
        if key is None:
            return
        staging = self.cache_dir / f".{key}.{self.worker}"
        shutil.rmtree(staging, ignore_errors=True)
        (staging / WRITTEN).mkdir(parents=True)
        (staging / "deck.sp").write_text(deck)
        (staging / "ngspice.log").write_text(log)
        for name in written:
            shutil.copyfile(self.run_dir / name, staging / WRITTEN / name)
        try:
            staging.rename(self.cache_dir / key)
        except OSError:
            shutil.rmtree(staging, ignore_errors=True)

    # Session

    def execute(self, deck: str, names: list[str], origin: str, stem: str,
                watched: tuple | None = None) -> tuple[dict[str, str], str, str, list[str]]:
        """One ngspice session on the deck: the text of each named output, the log, the
        origin for messages and the names of the files it wrote. A non-zero exit, an abort
        word in the log or an output, and a missing output are errors."""
        folder = self.run_dir
        folder.mkdir(parents=True, exist_ok=True)
        deck_path, log_path = folder / f"{stem}.sp", folder / f"{stem}.log"
        standard = folder / f"{stem}.stdout", folder / f"{stem}.stderr"
        for stale in (deck_path, log_path, *standard, *(folder / name for name in names)):
            stale.unlink(missing_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        deck_path.write_text(deck)
        if not shutil.which(self.binary):
            raise SpiceError(f"{self.binary} is not on PATH")
        before = listing(folder)

        environment_ = dict(os.environ, OMP_NUM_THREADS="1")
        # Two files, so that a block of buffered stdout never splits a line of stderr
        with open(standard[0], "w") as output, open(standard[1], "w") as errors:
            process = subprocess.Popen([self.binary, "-b", deck_path.name], cwd=folder,
                                       env=environment_, stdout=output, stderr=errors)
            if watched and watched[2]:
                watch(process, folder / RESULTS, *watched)
            else:
                process.wait()
        after = listing(folder)
        own = {deck_path.name, log_path.name, standard[0].name, standard[1].name, ".spiceinit"}
        written = sorted(name for name, stamp in after.items()
                         if name not in own and before.get(name) != stamp)
        log = (standard[0].read_text(errors="replace") + "\n"
               + standard[1].read_text(errors="replace"))
        log_path.write_text(log)
        for path in standard:
            path.unlink()
        self.runs += 1

        where = f"{origin} (deck {deck_path})"
        if process.returncode != 0:
            raise SpiceError(f"{where}: ngspice exited {process.returncode}\n{log[-2000:]}")
        check_log(log, where)
        texts = {}
        for name in names:
            path = folder / name
            if not path.is_file():
                raise SpiceError(f"{where}: no {name} written")
            texts[name] = path.read_text()
            check_log(texts[name], where)
        return texts, log, where, written


def watch(process: subprocess.Popen, results: Path, tags: tuple, total: int,
          progress: Callable[[int, int], None]) -> None:
    """Wait for ngspice, counting its result lines for progress."""
    reported = 0
    while True:
        try:
            process.wait(timeout=POLL_SECONDS)
            return
        except subprocess.TimeoutExpired:
            pass
        try:
            lines = results.read_text(errors="replace").splitlines()
        except FileNotFoundError:
            continue
        done = sum(1 for line in lines if line.split(" ", 1)[0] in tags)
        if done > reported:
            reported = done
            progress(min(done, total), total)
