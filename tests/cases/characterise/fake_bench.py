#!/usr/bin/env python3
import os
import sys
from pathlib import Path

mode = sys.argv[1]
folder = Path(os.environ["SIGNOFF_DIR"])
header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
if mode == "fail":
    print("fake bench: ngspice failed", file=sys.stderr)
    sys.exit(1)
if mode == "garbled":
    print("gain_1g_db = -0.5")
    print("a line that is no figure")
    sys.exit(0)
if mode == "silent":
    sys.exit(0)
print(f"vdd_v = {os.environ['SIGNOFF_VDD']}")
print(f"temp_c = {os.environ['SIGNOFF_TEMP']}")
print(f"rsh_tm2 = {os.environ['SIGNOFF_RSH_TM2']}")
print(f"header_lines = {len(header.splitlines())}")
print(f"netlist_is_dlc6 = {int('.subckt dlc6' in netlist)}")
print(f"in_its_folder = {int(folder.samefile(Path.cwd()) or folder.is_dir())}")
