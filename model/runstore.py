# Store of finished fit runs
#
# The loop, model and model_bw benches fit the same transistor blocks at each corner, so one
# sign-off run makes many identical ngspice runs. A run is keyed by all that it reads: its deck
# with the run folders written as placeholders, the contents of every file that the deck names
# under those folders or the project, and the ngspice binary. The first run of a key keeps its
# log and output files here; a later run of the same key waits for it and copies them.
# A run that fails keeps nothing.

import fcntl
import hashlib
import json
import os
import re
import shutil

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# tokens of a deck that may be paths
PATH_TOKEN = re.compile(r"(/[^\s'\"(),]+)")


class StoreError(RuntimeError):
    """A deck that names an output outside its run folders, or an input that is missing."""


def store_dir():
    return os.environ.get("REDMUL_RUN_STORE") or os.path.join(ROOT, "build", "run_store")


def outputs_of(text):
    """Files that a deck's control lines write: wrdata's and write's first word, and the
    target of a print or echo redirected with '>'."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        verb = words[0].lower()
        if verb in ("wrdata", "write") and len(words) > 1:
            out.append(words[1])
        elif verb in ("print", "echo") and ">" in line:
            target = line.rsplit(">", 1)[1].split()
            if not target:
                raise StoreError(f"'{line.strip()}' redirects to no file")
            out.append(target[0])
    return list(dict.fromkeys(out))


def _spice_text(text):
    """A netlist without its comment lines, which a run does not read: the cells file of
    each bench names its bench there."""
    return "\n".join(ln for ln in text.splitlines() if not ln.lstrip().startswith("*"))


def _under(path, roots):
    return any(path == r or path.startswith(r + os.sep) for r in roots)


def _normal(text, roots, outputs, seen):
    """text with each path under the roots written as what it stands for: an output as its
    place in the deck's list, an input file as the digest of its own normal text, a folder as
    $dir."""
    def repl(m):
        path = m.group(1)
        if not _under(path, roots):
            return path  # the kit and the tools: fixed for the machine
        if path in outputs:
            return f"$out{outputs.index(path)}"
        if os.path.isdir(path):
            return "$dir"
        if not os.path.isfile(path):
            raise StoreError(f"input {path} does not exist")
        return "@" + _file_digest(path, roots, outputs, seen)
    return PATH_TOKEN.sub(repl, _spice_text(text))


def _file_digest(path, roots, outputs, seen):
    if path in seen:
        raise StoreError(f"{path} includes itself")
    with open(path, "rb") as f:
        data = f.read()
    try:
        data = _normal(data.decode(), roots, outputs, seen | {path}).encode()
    except UnicodeDecodeError:
        pass  # a compiled model: every byte counts
    return hashlib.sha256(data).hexdigest()


def key(deck, roots, binary=None):
    """(digest, outputs) of a deck: outputs are the absolute paths that it writes.

    roots are folders whose absolute paths differ between benches (the fit's work folder, the
    bench's run folder, the project): a path under them counts by what it holds, not by where
    it lies."""
    roots = sorted({os.path.abspath(r) for r in roots if r}, key=len, reverse=True)
    text = open(deck).read()
    outputs = []
    for path in outputs_of(text):
        if not os.path.isabs(path):
            raise StoreError(f"{deck}: output {path} is not an absolute path")
        if not _under(path, roots):
            raise StoreError(f"{deck}: output {path} lies outside the run folders")
        outputs.append(path)
    h = hashlib.sha256()
    try:
        h.update(_normal(text, roots, outputs, {os.path.abspath(deck)}).encode())
        # ngspice's start-up files: the deck's folder, signoff's (SPICE_USERINIT_DIR) and HOME's
        for folder in (os.path.dirname(os.path.abspath(deck)),
                       os.environ.get("SPICE_USERINIT_DIR"), os.environ.get("HOME")):
            init = os.path.join(folder, ".spiceinit") if folder else None
            if init and os.path.isfile(init):
                h.update(b"\0spiceinit\0" + _normal(open(init).read(), roots, outputs,
                                                      set()).encode())
    except StoreError as e:
        raise StoreError(f"{deck}: {e}") from None
    binary = binary or shutil.which("ngspice") or "ngspice"
    if os.path.exists(binary):
        st = os.stat(os.path.realpath(binary))
        h.update(f"\0{os.path.realpath(binary)}\0{st.st_size}\0{st.st_mtime_ns}".encode())
    return h.hexdigest(), outputs


def run(deck, log, runner, roots, say=print):
    """Run runner() (which runs the deck into log, raises on failure and returns the log's text)
    unless an identical run is stored; then copy its log and outputs into place. Returns the
    log's text."""
    digest, outputs = key(deck, roots)
    store = store_dir()
    os.makedirs(store, exist_ok=True)
    entry = os.path.join(store, digest)
    with open(entry + ".lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = os.path.join(entry, "done.json")
        if os.path.isfile(done):
            meta = json.load(open(done))
            shutil.copyfile(os.path.join(entry, "run.log"), log)
            for k, path in enumerate(outputs):
                os.makedirs(os.path.dirname(path), exist_ok=True)
                shutil.copyfile(os.path.join(entry, f"out{k}"), path)
            say(f"fit: {os.path.basename(deck)} copied from the identical run in "
                f"{meta['by']}")
            return open(log).read()
        text = runner()
        if not all(os.path.isfile(p) for p in outputs):
            return text
        tmp = entry + ".tmp"
        shutil.rmtree(tmp, ignore_errors=True)
        os.makedirs(tmp)
        shutil.copyfile(log, os.path.join(tmp, "run.log"))
        for k, path in enumerate(outputs):
            shutil.copyfile(path, os.path.join(tmp, f"out{k}"))
        with open(os.path.join(tmp, "done.json"), "w") as f:
            json.dump({"by": os.path.dirname(os.path.abspath(deck)), "outputs": outputs}, f)
        shutil.rmtree(entry, ignore_errors=True)
        os.rename(tmp, entry)
        return text
