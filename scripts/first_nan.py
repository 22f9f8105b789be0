#!/usr/bin/env python3
"""First invalid floating-point operation of an ngspice run that stops with NaN."""

# The run starts under gdb with a preloaded library whose SIGALRM handler unmasks the
# invalid-operation trap after ARM_SECONDS, because ngspice's parser makes harmless NaNs during
# set-up. The iterate printed is the vector after the simulation time in OsdiSimInfo on the stack.
import os
import re
import shutil
import subprocess
import sys
import tempfile

TRAP_C = r"""
#define _GNU_SOURCE
#include <signal.h>
#include <stdlib.h>
#include <ucontext.h>
#include <unistd.h>
static void arm(int sig, siginfo_t *info, void *ctx) {
    ucontext_t *uc = (ucontext_t *)ctx;
    uc->uc_mcontext.fpregs->mxcsr &= ~0x80u;   /* unmask the invalid-operation trap */
    uc->uc_mcontext.fpregs->mxcsr &= ~0x01u;   /* clear an invalid flag already raised */
}
__attribute__((constructor)) static void setup(void) {
    const char *after = getenv("FIRST_NAN_ARM_SECONDS");
    struct sigaction action = {0};
    action.sa_sigaction = arm;
    action.sa_flags = SA_SIGINFO;
    sigaction(SIGALRM, &action, 0);
    alarm(after ? atoi(after) : 20);
}
"""

GDB_PY = r"""
import gdb, re, struct
inferior = gdb.selected_inferior()

def text_at(address):
    try:
        raw = inferior.read_memory(address, 96).tobytes()
    except Exception:
        return None
    name = raw.split(b"\0")[0]
    if len(name) >= 4 and all(32 <= c < 127 for c in name):
        return name.decode()
    return None

names, iterate = set(), None
for level in range(2, 6):
    try:
        gdb.execute(f"frame {level}", to_string=True)
    except Exception:
        break
    frame = gdb.selected_frame()
    for register in ("rbx", "rbp", "r12", "r13", "r14", "r15", "rsp"):
        try:
            base = int(frame.read_register(register)) & 0xFFFFFFFFFFFFFFFF
        except Exception:
            continue
        for offset in range(-2048, 512, 8):
            try:
                pointer = int.from_bytes(inferior.read_memory(base + offset, 8).tobytes(), "little")
            except Exception:
                continue
            name = text_at(pointer)
            if name and re.match(r"^[nm]\.x", name):
                names.add(name)
    stack = int(frame.read_register("rsp")) & 0xFFFFFFFFFFFFFFFF
    for chunk in range(-4, 12):
        try:
            memory = inferior.read_memory(stack + chunk * 1024, 1040).tobytes()
        except Exception:
            continue
        for offset in range(0, 1024, 8):
            (time,) = struct.unpack_from("<d", memory, offset)
            (pointer,) = struct.unpack_from("<Q", memory, offset + 8)
            if iterate is None and 1e-12 < time < 1e-2 and pointer > 4096:
                try:
                    values = struct.unpack(f"<{COUNT}d", inferior.read_memory(pointer, 8 * COUNT).tobytes())
                except Exception:
                    continue
                if values[0] == 0.0:
                    iterate = (time, values)
for name in sorted(names):
    print(f"first_nan instance {name}")
if iterate:
    time, values = iterate
    print(f"first_nan time {time!r}")
    for index, value in enumerate(values):
        print(f"first_nan node {index} {value!r}")
"""


def node_names(folder, env):
    """Names of the external nodes by number: ngspice numbers them in the order in which they first
    appear on the device lines of the expanded deck; internal device nodes come after them."""
    with open(os.path.join(folder, "run.sp")) as handle:
        deck = handle.read()
    head = deck.split(".control")[0]
    listing = os.path.join(folder, "first_nan_listing.sp")
    with open(listing, "w") as handle:
        handle.write(head + ".control\nlisting expand\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", "first_nan_listing.sp"], cwd=folder, env=env, capture_output=True,
                         text=True)
    return parse_listing(run.stdout)


def parse_listing(text):
    """Node names by number from the text of 'listing expand'; index 0 is ground."""
    names, seen = [None], set()
    for line in text.splitlines():
        found = re.match(r"\s*\d+ : (\S.*)$", line)
        if not found or found.group(1).startswith("."):
            continue
        words = found.group(1).split()
        kind = words[0][0].lower()
        if kind in "vrcli":
            nodes = words[1:3]
        elif kind in "segfh":
            nodes = words[1:5]
        elif kind == "n":
            nodes = []
            for word in words[1:]:
                if ":" in word or "=" in word:
                    break
                nodes.append(word)
        else:
            continue
        for node in nodes:
            if node != "0" and node not in seen:
                seen.add(node)
                names.append(node)
    if len(names) == 1:
        raise SystemExit("first_nan: the listing names no node")
    return names


def equations(log_text):
    found = re.findall(r"Circuit Equations = (\d+)", log_text)
    if not found:
        raise SystemExit("first_nan: the plain run printed no equation count (add 'rusage all' to the deck)")
    return max(int(count) for count in found)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: first_nan.py FOLDER ARM_SECONDS (FOLDER holds run.sp, its .spiceinit and, if there is one, "
                 "the run.log of its stop; ARM_SECONDS must fall after the set-up and before the stop)")
    folder, arm = os.path.abspath(argv[1]), argv[2]
    for tool in ("gdb", "gcc", "ngspice"):
        if shutil.which(tool) is None:
            sys.exit(f"first_nan: {tool} is not on PATH")
    if not os.path.exists(os.path.join(folder, "run.sp")):
        sys.exit(f"first_nan: {folder}/run.sp does not exist")
    env = dict(os.environ, PDK="ihp-sg13g2")
    # The equation count comes from the log of the plain run that stopped, or from a new plain run.
    log = os.path.join(folder, "run.log")
    if os.path.exists(log):
        with open(log, errors="replace") as handle:
            count = equations(handle.read()) + 1
    else:
        plain = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
        count = equations(plain.stdout + plain.stderr) + 1
    with tempfile.TemporaryDirectory() as work:
        source = os.path.join(work, "trap.c")
        library = os.path.join(work, "trap.so")
        with open(source, "w") as handle:
            handle.write(TRAP_C)
        subprocess.run(["gcc", "-shared", "-fPIC", "-O1", "-o", library, source], check=True)
        script = os.path.join(work, "scan.py")
        with open(script, "w") as handle:
            handle.write(GDB_PY.replace("COUNT", str(count)))
        run = subprocess.run(["gdb", "-batch", "-ex", f"set environment LD_PRELOAD={library}",
                              "-ex", f"set environment FIRST_NAN_ARM_SECONDS={arm}",
                              "-ex", "handle SIGALRM nostop noprint pass", "-ex", "run", "-ex", "bt 6",
                              "-ex", f"source {script}", "--args", "ngspice", "-b", "run.sp"],
                             cwd=folder, env=env, capture_output=True, text=True)
    text = run.stdout + run.stderr
    if "SIGFPE" not in text:
        sys.exit("first_nan: the run ended without an invalid operation after the trap was armed")
    for line in text.splitlines():
        if line.startswith("#") or line.startswith("first_nan instance") or line.startswith("first_nan time"):
            print(line)
    nodes = [line.split() for line in text.splitlines() if line.startswith("first_nan node")]
    if not nodes:
        sys.exit("first_nan: no Newton iterate found on the stack")
    values = [float(words[3]) for words in nodes]
    wild = [(abs(value), int(words[2])) for value, words in zip(values, nodes) if not abs(value) < 5.0]
    print(f"first_nan nodes {len(values) - 1}, beyond 5 V or NaN {len(wild)}")
    names = node_names(folder, env)
    print(f"first_nan external nodes named {len(names) - 1}")
    for magnitude, index in sorted(wild, reverse=True)[:30]:
        name = names[index] if index < len(names) else "(internal node or branch)"
        print(f"first_nan wild node {index} {name} {values[index]:.4g}")


if __name__ == "__main__":
    main(sys.argv)
