"""Both modes' figures at the crossings, read from the logs of
signoff sim runs/crossings.toml BENCH --corner C --samples 0 -j 1 --out DIR/BENCH_C > DIR/BENCH_C.log,
printed as the two tables of runs/README.rst (python3 runs/crossings_table.py DIR)."""
import re
import sys
from pathlib import Path

CORNERS = ["ff_hot_lowv", "sf_hot_wcs", "sf_cold_wcs", "ff_cold_hiv_bcs", "fs_cold_wcs", "fs_hot_hiv_bcs"]


def figures(log):
    """Rows as floats under 'row_NAME' and the bench's name=value figures as strings."""
    out = {}
    for line in Path(log).read_text().splitlines():
        row = re.match(r"row (\S+), \w+ on the schematic: (\S+)", line)
        if row:
            out["row_" + row.group(1)] = float(row.group(2))
        elif ": " in line and "=" in line:
            for key, value in re.findall(r"(\w+)=([^,\s]+)", line.split(": ", 1)[1]):
                out.setdefault(key, value)
    return out


def table(head, rows):
    width = [max(len(x) for x in col) for col in zip(head, *rows)]
    rule = "  ".join("=" * n for n in width)
    line = lambda r: "  ".join(x.ljust(n) for x, n in zip(r, width)).rstrip()
    return "\n".join([rule, line(head), rule] + [line(r) for r in rows] + [rule]) + "\n"


def main(folder):
    full, low = [], []
    for c in CORNERS:
        f, l, m, i, d = (figures(Path(folder) / f"{b}_{c}.log") for b in ("filter", "loop", "cmloop", "im3", "mode"))
        full.append([c, f["code"], f"{float(f['fc_err_2m2_pct']):+.2f} %", f"{float(f['fc_err_280k_pct']):+.2f} %",
                     f"{float(f['vin_uvrms']):.1f} uV", f"{float(f['p_mw']):.2f} mW", f"{i['row_im3']:.1f} dBc",
                     f"{l['row_pm']:.1f} deg", f"{m['row_cm_pm']:.1f} deg"])
        low.append([c, f"{float(f['lp_fc_err_fsel0_pct']):+.2f} %", f"{float(f['lp_fc_err_fsel16_pct']):+.2f} %",
                    f"{f['row_lp_noise']:.1f} uV", f"{float(f['p_lp_mw']):.2f} mW", f"{i['row_lp_im3']:.1f} dBc",
                    f"{l['row_lp_pm']:.1f} deg", f"{m['row_lp_cm_pm']:.1f} deg", f"{d['row_lp_startup']:.2f} mV",
                    f"{d['row_lp_switch']:.1e} mV"])
    print(table(["Corner", "Code", "2.2 MHz", "280 kHz", "Noise", "Power", "IM3", "pm", "cm_pm"], full))
    print(table(["Corner", "FSEL 0", "FSEL 16", "Noise", "Power", "IM3", "pm", "cm_pm", "Start-up", "Switch"], low))


if __name__ == "__main__":
    main(sys.argv[1])
