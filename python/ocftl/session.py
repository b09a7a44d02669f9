# ---------------------------------------------------------------------------
# session.py  one ngspice process driven through its command pipe
# ---------------------------------------------------------------------------
import os
import pathlib
import subprocess


class SessionError(Exception):
    pass


# Lines on ngspice's error stream that void the command before them
FATAL = ("error", "fatal", "no such vector", "no such command", "unknown command", "is not a command",
         "timestep too small", "singular matrix", "aborted")


class Session:
    """ngspice -p on one deck, in one folder, on one thread.

    ngspice answers in pipe mode on two streams that are not kept in order,
    so each command is followed by an echo of a marker on the output stream,
    and the error stream (a file) is read once the marker is back.
    """

    def __init__(self, deck, folder, program="ngspice"):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.errors_path = self.folder / "ngspice.err"
        self.log_path = self.folder / "ngspice.log"
        self.count = 0
        self.errors = open(self.errors_path, "w+")
        self.log = open(self.log_path, "w")
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")
        try:
            self.process = subprocess.Popen(
                [program, "-p", str(pathlib.Path(deck).resolve())], cwd=self.folder,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=self.errors,
                text=True, bufsize=1, env={"PATH": os.environ.get("PATH", "/usr/bin:/bin"), "OMP_NUM_THREADS": "1",
                     "HOME": str(self.folder)})
        except OSError as error:
            raise SessionError(f"cannot start {program}: {error}") from error
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")
        self.command("option numdgt=9")

    def command(self, text):
        """Run one or more control lines; return what they printed."""
        self.count += 1
        marker = f"@@ocftl-{self.count}@@"
        position = self.errors.tell()
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise SessionError(f"ngspice has stopped before '{text}': {self._tail()}") from error

        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SessionError(f"ngspice ended during '{text}': {self._tail()}")
            if line.rstrip().endswith(marker):
                break
            printed.append(line)
        self.log.write(f"> {text}\n{''.join(printed)}")

        self.errors.flush()
        self.errors.seek(position)
        complaints = self.errors.read()
        self.errors.seek(0, 2)
        bad = [line for line in complaints.splitlines() if any(word in line.lower() for word in FATAL)]
        if bad:
            raise SessionError(f"ngspice complained at '{text.splitlines()[0]}': {bad[0].strip()}")
        return "".join(printed)

    def _tail(self):
        self.errors.flush()
        return self.errors_path.read_text()[-400:].strip() or "no message"

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
        self.errors.close()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

