# ------------------------------------------------------------------------
# session.py  One ngspice process driven through its pipe
# ------------------------------------------------------------------------

import subprocess
from pathlib import Path

from sim.runner import MEASURE_LINE, SimError, error_lines, executable, kit_environment, read_number, write_deck

MARKER = "@@session"


class Session:
    """ngspice started once on a deck, then stepped with alterparam and reset.

    Every step re-parses the deck with new parameters and runs one
    analysis, so a whole table or search pays the start-up once. A step
    whose output holds an error line fails the session, except for the
    failed measurements that the caller named as optional.
    """

    def __init__(self, folder: Path, deck: str, program: str = "ngspice"):
        self.folder = Path(folder)
        self.steps = 0
        self.marks = 0
        deck_path = write_deck(self.folder, deck)
        self.log = open(self.folder / "session.log", "w")
        self.process = subprocess.Popen([executable(program), "-p", deck_path.name], cwd=self.folder,
                                        env=kit_environment(), stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        errors = error_lines(self.command([]))
        if errors:
            self.close()
            raise SimError(f"{self.folder}: ngspice reported: {errors[0]}")

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    # Pipe traffic
    def command(self, lines: list) -> str:
        self.marks += 1
        mark = f"{MARKER} {self.marks}"
        try:
            for line in lines + [f"echo {mark}"]:
                self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimError(f"{self.folder}: ngspice is gone") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise SimError(f"{self.folder}: ngspice ended before {mark}")
            if line.strip() == mark:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        return text

    # One step
    def step(self, parameters: dict, analysis: str, measures: list, optional=(), names=None) -> dict:
        """Values of the measures after one analysis at the given parameters.

        measures are control-mode lines that print "name = value", by
        default meas lines, whose name is the third word. An optional
        measurement that fails comes back as None.
        """
        lines = [f"alterparam {name}={value:.9g}" for name, value in parameters.items()]
        lines += ["reset", analysis] + list(measures)
        text = self.command(lines)
        self.steps += 1

        if names is None:
            names = [line.split()[2].lower() for line in measures]
        failed = {name for name in optional if self.measure_failed(text, name)}
        errors = [line for line in error_lines(text) if not any(f" {name} " in f" {line.lower()} " for name in failed)]
        if errors:
            raise SimError(f"{self.folder} step {self.steps}: ngspice reported: {errors[0]}")

        values = {name: None for name in failed}
        for line in text.splitlines():
            match = MEASURE_LINE.match(line)
            if match and match.group(1).lower() in names:
                name = match.group(1).lower()
                if name in values and values[name] is not None:
                    raise SimError(f"{self.folder} step {self.steps}: measurement {name} given twice")
                values[name] = read_number(name, match.group(2))
        missing = [name for name in names if name not in values]
        if missing:
            raise SimError(f"{self.folder} step {self.steps}: measurement {', '.join(missing)} missing")
        return values

    @staticmethod
    def measure_failed(text: str, name: str) -> bool:
        return any(line.strip().lower().startswith(f"meas tran {name} ") and line.strip().endswith("failed!")
                   for line in text.splitlines())

    def close(self) -> None:
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()
