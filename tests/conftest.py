import os
import stat

import pytest


@pytest.fixture
def failing_ngspice(tmp_path, monkeypatch):
    """A command-bench environment whose ngspice stops as a failed transient does."""
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: timestep too small'\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* init\n")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_HEADER", "/h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return tmp_path / "run"
