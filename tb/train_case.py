# ==============================================================================
# train_case.py  one training on LaneModel(params), for benches/train.py
# ==============================================================================
import json
import os

import cocotb

from lane_bench import train
from model.params import load


@cocotb.test()
async def train_params(dut):
    params = load(os.environ["TRAIN_PARAMS"])
    out, ok = await train(dut, params)
    out["ok"] = bool(ok)
    with open(os.environ["TRAIN_OUT"], "w") as f:
        json.dump(out, f, default=lambda o: o.item() if hasattr(o, "item") else str(o))
