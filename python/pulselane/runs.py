import os
import subprocess
import time


def timed(command, log, cwd, env=None):
    """Run command in cwd with its output in log, headed by the command line: (exit, CPU s of its
    whole process tree, wall s). A command that cannot start exits 127 with its error in log."""
    start = time.monotonic()
    with open(log, "w") as out:
        out.write(" ".join(map(str, command)) + "\n")
        out.flush()
        try:
            process = subprocess.Popen([str(part) for part in command], cwd=cwd, stdout=out,
                                       stderr=subprocess.STDOUT, env=env)
        except OSError as error:
            out.write(f"{error}\n")
            return 127, 0.0, time.monotonic() - start
        # wait4 returns the child's usage with that of every descendant it waited for
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, time.monotonic() - start
