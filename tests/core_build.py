import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def build_core(output, script=None, circuits=None):
    """Runs the core's layout script in KLayout with the kit's PCells; a missing tool or kit raises."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise AssertionError("klayout is not on PATH")
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    if not os.path.isdir(kit):
        raise AssertionError(f"no ihp-sg13g2 KLayout folder at {kit}")

    command = [klayout, "-zz", "-r", script or os.path.join(ROOT, "layout", "hoylen_core.py"), "-rd", f"output={output}"]
    if circuits:
        command += ["-rd", f"circuits={circuits}"]
    return subprocess.run(command, cwd=ROOT, env=dict(os.environ, KLAYOUT_PATH=kit),
                          capture_output=True, text=True, timeout=300)
