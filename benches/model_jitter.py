import json

import numpy as np

from model import analysis, noise
from model.plant import ring_curve

REFERENCE_FLOOR_DBC_HZ = -150.0


def lock_point(params, entry, ratio):
    """band, VCTRL, code and ring frequency of a cold start's lock, with the loop's transfer there"""
    if "vctrl" not in entry:
        raise ValueError(f"N = {ratio} has no lock point, so its jitter can't be estimated")
    transfer, figures = analysis.lock_point_loop(params, entry["band"], entry["vctrl"], entry["icp"], ratio - 6)
    f_ring = float(ring_curve(params, entry["band"])(entry["vctrl"]))
    return {"ratio": ratio, "band": entry["band"], "vctrl": entry["vctrl"], "icp": entry["icp"],
            "f_ring_hz": f_ring, "kvco_hz_per_v": figures["kvco_hz_per_v"], "icp_a": figures["icp_a"],
            "bw_hz": figures["bw_hz"],
            "rail_sensitivity": entry.get("rail_sensitivity", params["ring"]["rail_sensitivity"])}, transfer


def sources(settings, params, lock, ring, shared, edges):
    """every source as a timing density at its point of entry"""
    filt = params["filter"]
    pump = shared["pump"]
    output_rate = lock["ratio"] * params["f_ref_hz"]
    rail = shared["rail"]
    return {
        "ring": (noise.ring_source(ring["white_s2"], ring["flicker_s3"]), noise.IN_LOOP),
        "regulator and VBG": (noise.rail_source(rail["freq_hz"], rail["total_v2hz"], lock["rail_sensitivity"],
                                                params["ldo"]["final_v"]),
                              noise.IN_LOOP),
        "filter resistor": (noise.resistor_source(filt["r_ohm"], filt["c1_f"], filt["c2_f"], settings["temp"],
                                                  lock["kvco_hz_per_v"], lock["f_ring_hz"]), noise.IN_LOOP),
        "pump": (noise.pump_average_source(pump["average_freq_hz"], pump["average_a2hz"], lock["icp_a"],
                                           params["f_ref_hz"]), noise.AT_INPUT),
        "reference": (noise.reference_source(REFERENCE_FLOOR_DBC_HZ, params["f_ref_hz"]), noise.AT_INPUT),
        "detector": (noise.edge_source(edges["detector"]["sigma_s"], edges["detector"]["rate_hz"]), noise.AT_INPUT),
        "divn": (noise.edge_source(edges["divn"]["sigma_s"], edges["divn"]["rate_hz"]), noise.AT_INPUT),
        # the output's edge rate follows the ratio
        "div2": (noise.edge_source(edges["div2"]["sigma_s"], output_rate), noise.IN_LOOP),
        "buffers": (noise.edge_source(edges["buffer"]["sigma_s"], output_rate), noise.AT_OUTPUT),
    }


def random_jitter(settings, params, entries, folder, measure):
    """rj at each ratio's lock point, the sources measured once at the corner and the ring at each lock point"""
    shared = measure["sources"](settings, params, entries, folder)
    edges = measure["edges"](settings, folder)
    results = {}
    rings = {}
    record = {"corner": settings["corner"], "ratios": {}}
    for ratio, entry in entries.items():
        lock, transfer = lock_point(params, entry, ratio)
        ring = measure["ring"](settings, entry["band"], entry["vctrl"], folder / f"ring_noise_n{ratio}")
        rings[ratio] = ring
        result = noise.output_jitter(transfer, sources(settings, params, lock, ring, shared, edges))
        results[ratio] = result
        f_out = lock["f_ring_hz"] / 2
        record["ratios"][str(ratio)] = {
            "lock": lock, "rj_s": result["rj_s"], "by_source_s": result["by_source_s"],
            "share": result["share"], "freq_hz": result["freq_hz"].tolist(), "f_out_hz": f_out,
            "phase_noise_dbc_hz": {name: noise.phase_noise_dbc(values, f_out).tolist()
                                   for name, values in result["densities_s2"].items()},
            "ring": {key: value for key, value in ring.items() if key in ("white_s2", "flicker_s3", "f_ring_hz")},
        }
    (folder / "noise.json").write_text(json.dumps(record, indent=1) + "\n")
    return results, rings, shared, edges


def show_sources(rings, shared, edges):
    for ratio, ring in rings.items():
        print(f"model_ring_pn_1mhz_dbc_n{ratio} = {ring['phase_noise_dbc']['1e+06']:.4g}")
        print(f"model_ring_pn_10mhz_dbc_n{ratio} = {ring['phase_noise_dbc']['1e+07']:.4g}")
        print(f"model_ring_flicker_corner_khz_n{ratio} = {ring['flicker_corner_hz'] / 1e3:.4g}")
        print(f"model_ring_fom_db_n{ratio} = {ring['fom_db']:.4g}")
    for edge in ("div2", "buffer", "divn", "detector"):
        print(f"model_edge_{edge}_sigma_fs = {edges[edge]['sigma_s'] * 1e15:.4g}")
    rail = shared["rail"]
    for at in (1e6, 10e6):
        total = float(np.interp(np.log(at), np.log(rail["freq_hz"]), rail["total_v2hz"]))
        vbg = float(np.interp(np.log(at), np.log(rail["freq_hz"]), rail["vbg_v2hz"]))
        print(f"model_vring_noise_{at / 1e6:g}mhz_nv = {np.sqrt(total) * 1e9:.4g}")
        print(f"model_vring_vbg_noise_{at / 1e6:g}mhz_nv = {np.sqrt(vbg) * 1e9:.4g}")
    cpu = {"ring": sum(ring["cpu_s"] for ring in rings.values()), "sources": shared["cpu_s"], "edges": edges["cpu_s"]}
    print("noise cpu by part: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu.items()))


def show_jitter(results):
    for ratio, result in results.items():
        split = ", ".join(f"{name} {seconds * 1e12:.2f}" for name, seconds in
                          sorted(result["by_source_s"].items(), key=lambda item: -item[1]))
        print(f"  N = {ratio}: rj {result['rj_s'] * 1e12:.3f} ps rms (estimate), by source in ps: {split}")
    for ratio, result in results.items():
        print(f"rj_ps_n{ratio} = {result['rj_s'] * 1e12:.4g}")
    worst = max(results, key=lambda ratio: results[ratio]["rj_s"])
    for name, share in results[worst]["share"].items():
        label = name.replace(" and ", "_").replace(" ", "_")
        print(f"rj_share_{label}_pct = {100 * share:.3g}")
    print(f"rj_ps = {max(result['rj_s'] for result in results.values()) * 1e12:.4g}")
    return worst


def median_ratio(entries):
    return sorted(entries)[len(entries) // 2]


def noise_measurements():
    from model.edge_noise import edge_noise
    from model.noise_sources import noise_sources
    from model.ring_noise import ring_noise

    def shared(settings, params, entries, folder):
        ratio = median_ratio(entries)
        entry = entries[ratio]
        return noise_sources(settings, params, {"band": entry["band"], "vctrl": entry["vctrl"],
                                                "icp": entry["icp"]}, folder)

    return {"sources": shared, "edges": edge_noise, "ring": ring_noise}


def supply_jitter(settings, params, entries, folder):
    """peak-to-peak jitter for the VDD sine at each ratio's lock point, paths measured once at the corner"""
    from model import supply

    paths = supply.supply_paths(settings, params, folder / "supply")
    (folder / "supply_paths.json").write_text(json.dumps(paths, indent=1) + "\n")
    results = {}
    for ratio, entry in entries.items():
        lock = {"band": entry["band"], "vctrl": entry["vctrl"], "icp": entry["icp"],
                "f_ring_hz": 2 * ratio * params["f_ref_hz"]}
        if "rail_sensitivity" in entry:
            lock["rail_sensitivity"] = entry["rail_sensitivity"]
        transfer, _ = analysis.lock_point_loop(params, entry["band"], entry["vctrl"], entry["icp"], ratio - 6)
        results[ratio] = supply.supply_jitter(params, paths, lock, transfer)
        (folder / f"supply_jitter_n{ratio}.json").write_text(json.dumps(results[ratio], indent=1) + "\n")
    return paths, results


def show_supply(paths, results):
    cpu = paths["cpu_s"]
    if isinstance(cpu, dict):
        print("supply paths cpu: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu.items()))
    rejection = paths["rejection"]
    for at in (1e6, 10e6, 30e6, 100e6):
        db = float(np.interp(np.log(at), np.log(rejection["freq_hz"]), rejection["db"]))
        print(f"model_ldo_rejection_{at / 1e6:g}mhz_db = {db:.4g}")
    for ratio, result in results.items():
        print(f"sij_pp_ps_n{ratio} = {result['sij_pp_ps']:.4g}")
        print(f"sij_worst_mhz_n{ratio} = {result['worst_hz'] / 1e6:.4g}")
    print(f"sij_pp_ps = {max(result['sij_pp_ps'] for result in results.values()):.4g}")
