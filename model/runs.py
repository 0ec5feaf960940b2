import json
import os

from channel import Channel
from spice import BenchError

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FIELDS = ["corner", "temp_c", "channel", "enc_model_e", "enc_transistors_e",
          "gain_model_v_per_e", "gain_transistors_v_per_e"]


def load(folder, corner):
    """One corner's record, written by model/bench.py in its run folder."""
    path = os.path.join(folder, corner, "model.json")
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}: run the model bench at {corner} first")
    try:
        with open(path) as handle:
            record = json.load(handle)
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: {error}")
    missing = [field for field in FIELDS if field not in record]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    try:
        record["channel"] = Channel.from_dict(record["channel"])
    except (KeyError, TypeError) as error:
        raise BenchError(f"{path}: unreadable channel parameters ({error})")
    if record["corner"] != corner:
        raise BenchError(f"{path} holds corner {record['corner']}, not {corner}")
    return record


def load_all(folder, corners=CORNERS):
    return [load(folder, corner) for corner in corners]


def worst(records):
    """The record with the highest transistor ENC; the first of equals."""
    if not records:
        raise BenchError("no corner to choose from")
    return max(records, key=lambda record: record["enc_transistors_e"])
