import cocotb

from model.cosim import Loop, load_config, read_counts, select_ratio, summary, write_result
from model.plant import Plant, add_fits, load_params


def plant_of(config):
    add_fits(config.get("fits", []))
    if "params_file" in config:
        params = load_params(config["params_file"])
    else:
        params = config["params"]
    return Plant(params, nsel=config["nsel"], seed=config["seed"],
                 jitter_rms_s=config["jitter_rms_s"])


@cocotb.test()
async def cold_start(dut):
    config = load_config()
    loop = Loop(dut, plant_of(config))
    if config.get("trace"):
        loop.trace = []
    loop.start()
    await loop.release()
    await select_ratio(loop, config["nsel"])
    for address, data in config["registers"]:
        await loop.write(address, data)

    # the partial record is kept for a look when the plant or the logic stops the run
    first_flag = None
    try:
        while len(loop.records) - loop.released_at < config["max_cycles"]:
            await loop.cycle()
            if first_flag is None and (loop.levels["lock"] or loop.levels["cal_fail"]):
                first_flag = len(loop.records)
            if first_flag is not None and len(loop.records) - first_flag >= config["after_lock_cycles"]:
                break
        await loop.finish()
        counts = await read_counts(loop)
    except Exception as error:
        write_result(config, {**summary(loop), "complete": False, "error": repr(error)}, loop.trace)
        raise

    write_result(config, {**summary(loop), "counts": counts, "complete": True}, loop.trace)
