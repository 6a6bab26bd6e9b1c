"""PASS and FAIL lines of the known-answer tests, and their closing count."""


class Tally:
    def __init__(self):
        self.passed = 0
        self.failed = 0

    def check(self, name, ok, detail=None):
        line = f"{'PASS' if ok else 'FAIL'} {name}"
        print(line if detail is None else f"{line}: {detail}")
        self.passed += bool(ok)
        self.failed += not ok

    def close(self):
        print(f"{self.passed} passed, {self.failed} failed")
        return 1 if self.failed else 0
