import os
import subprocess

from erdal import kit


class NgspiceError(RuntimeError):
    pass


def run(text, folder, name, timeout):
    """Runs a deck as folder/name.sp in batch mode with one thread, keeps name.log beside it, and
    returns the exit code and everything ngspice printed."""
    os.makedirs(folder, exist_ok=True)
    kit.spiceinit(folder)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice did not finish {name} within {timeout} s in {folder}") from None
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    return result.returncode, output
