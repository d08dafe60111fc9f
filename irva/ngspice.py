import functools
import shutil
import subprocess


def spiceinit(osdi):
    return f"set num_threads=1\nosdi {osdi}\n"


@functools.lru_cache(maxsize=1)
def version():
    """First banner line of `ngspice -v`; it goes into every deck, so an upgrade misses the cache."""
    result = subprocess.run(["ngspice", "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = [line.strip("* ").strip() for line in result.stdout.splitlines()
             if "ngspice-" in line or "Compiled with" in line]
    if result.returncode != 0 or not lines:
        raise RuntimeError("cannot read the ngspice version from `ngspice -v`")
    return ", ".join(lines)


def binary():
    path = shutil.which("ngspice")
    if path is None:
        raise RuntimeError("ngspice is not on PATH")
    return path
