"""The Icarus reset test counts an output whose flop has no reset, and none on the product RTL."""

import shutil
import subprocess

from bench.logic import RESET_TB, RTL, read_reset_log


def reset_figures(folder, sources):
    # A missing simulator fails the test, because the logic bench needs it too
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    vvp = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "ctrl_reset_tb", "-o", str(vvp), str(RESET_TB)]
                   + [str(path) for path in sources], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True)
    return read_reset_log(result.stdout)


def test_product_rtl_has_no_unknown(tmp_path):
    assert reset_figures(tmp_path, RTL) == (0, 0)


def test_flop_without_reset_is_counted(tmp_path):
    sources = []
    for path in RTL:
        copy = tmp_path / path.name
        text = path.read_text()
        if path.name == "regs.sv":
            # KI_SLOW loses its reset, so reg_rdata at address 1 stays unknown
            assert "            ki_slow   <= 8'd3;\n" in text
            text = text.replace("            ki_slow   <= 8'd3;\n", "")
        copy.write_text(text)
        sources.append(copy)
    unknowns, mismatches = reset_figures(tmp_path, sources)
    assert unknowns >= 8
    assert mismatches == 0
