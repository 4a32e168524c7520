"""An interactive ngspice process driven through its pipe mode."""

import re
import subprocess
from pathlib import Path

PROMPT = re.compile(r"^ngspice \d+ ->")
FAILURE = re.compile(r"\berror\b|\baborted\b|not available|too small|no such", re.IGNORECASE)
PRINTED = re.compile(r"^(\S+) = (\S+)$")
DATA_ROWS = re.compile(r"^No\. of Data Rows : (\d+)$")
OSDI_DIRECTORY = "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulatorError(Exception):
    """ngspice failed, stopped early or printed something unexpected."""


def spiceinit(pdk_root, project_root):
    """Lines of the .spiceinit that every trim run writes in its own folder."""
    osdi = Path(pdk_root) / OSDI_DIRECTORY
    lines = ["set num_threads=1", "set numdgt=10"]
    for model in OSDI_MODELS:
        if not (osdi / model).is_file():
            raise SimulatorError(f"{osdi / model}: no such file")
        lines.append(f"osdi {osdi / model}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{Path(project_root).resolve()}' )")
    return "\n".join(lines) + "\n"


class Simulator:
    """One ngspice process on one deck, kept open between operating points.

    Every transaction ends with an echoed marker, so output that stops
    before its marker is a failed or truncated run.
    """

    def __init__(self, deck, directory, command=("ngspice", "-p")):
        self.transcript = []
        self.count = 0
        self.transient_fallbacks = 0
        self.process = subprocess.Popen(
            [*command, str(deck)], cwd=directory, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.transact([])

    def transact(self, commands):
        self.count += 1
        marker = f"@@flurx {self.count}"
        self._send([*commands, f"echo {marker}"])

        lines = []
        for line in self.process.stdout:
            line = line.rstrip("\n")
            self.transcript.append(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise SimulatorError(self._stopped(f"ngspice output ends before marker {self.count}"))

        failures = [line for line in lines if not PROMPT.match(line) and FAILURE.search(line)]
        if failures:
            raise SimulatorError("ngspice reports: " + " | ".join(failures[:5]))
        return lines

    def _send(self, commands):
        # A write can find the pipe closed when ngspice stops before reading every
        # command. Its output is still read to the end, so an early stop fails as
        # output that ends before its marker, whichever side sees the exit first.
        if self.process.stdin.closed:
            return
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in commands))
            self.process.stdin.flush()
        except BrokenPipeError:
            try:
                self.process.stdin.close()
            except BrokenPipeError:
                pass

    def operating_point(self, alterations, vectors):
        """Alter sources, run op and return the printed values of `vectors`."""
        commands = [f"alter {source} dc={value:.9g}" for source, value in alterations.items()]
        lines = self._one_point([*commands, "op"], vectors, "op")
        if any("Transient op started" in line for line in lines):
            self.transient_fallbacks += 1
        return self._printed(lines, vectors)

    def single_point(self, commands, vectors):
        """Run commands that hold one analysis of one point, such as an ac run at one
        frequency, and return the printed values of `vectors`."""
        return self._printed(self._one_point(commands, vectors, "the analysis"), vectors)

    def _one_point(self, commands, vectors, analysis):
        lines = self.transact([*commands, "print " + " ".join(vectors)])
        if not any("No. of Data Rows : 1" in line for line in lines):
            raise SimulatorError(f"{analysis} gave no data row")
        return lines

    def transient(self, commands):
        """Run commands that hold one tran, and return the number of time points."""
        lines = self.transact(commands)
        rows = [DATA_ROWS.match(line.strip()) for line in lines]
        counts = [int(match.group(1)) for match in rows if match]
        if len(counts) != 1 or counts[0] < 2:
            raise SimulatorError("tran gave no data rows")
        return counts[0]

    def _printed(self, lines, vectors):
        values = {}
        for line in lines:
            match = PRINTED.match(line.strip())
            if match and match.group(1) in vectors:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise SimulatorError(f"unparsed value in {line!r}") from None
        missing = [vector for vector in vectors if vector not in values]
        if missing:
            raise SimulatorError(f"ngspice printed no value of {', '.join(missing)}")
        return values

    def _stopped(self, message):
        self.process.wait()
        tail = " | ".join(self.transcript[-5:])
        return f"{message} (exit {self.process.returncode}): {tail}"

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.stdout.read()
            self.process.wait()
        return self.process.returncode

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
