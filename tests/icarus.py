"""Compile and run SystemVerilog testbenches with Icarus."""

import shutil
import subprocess

import pytest


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, the controller cannot be simulated")
    return path


def compile_bench(image, sources):
    image.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return image
