import cocotb

from cocotb_loop import (ADDR_CONTROL, ADDR_DCO_CODE, ADDR_STATUS, STATUS_REG_ERROR, Loop, Record,
                         control_word)
from cocotb_setup import corner_parameters
from model.plant import Plant


@cocotb.test()
async def reset(dut):
    record = Record("reset")
    loop = Loop(dut, record)
    loop.plant = Plant(corner_parameters("tt"), 16, seed=11)
    loop.watch_falling = True

    # inputs stay unknown for the whole reset
    await loop.start(reset_cycles=6, inputs_unknown=True)
    outputs = loop.rtl
    record.check("ring stopped and clears held after reset",
                 (outputs["dco_run"], outputs["div_clear"], outputs["pfd_clear"]) == (0, 1, 1),
                 outputs)
    record.check("status flags low after reset",
                 not any(outputs[name] for name in ("lock", "lol", "cal_fail", "reg_error",
                                                    "duty_done", "duty_fail")), outputs)

    # every register read back while the search runs
    for i in range(400):
        await loop.step(addr=i % 16)

    # a second reset in the middle of the run, inputs unknown again
    for _ in range(3):
        await loop.step(rst_n=0, inputs_unknown=True)
    outputs = loop.rtl
    record.check("ring stopped and clears held in a second reset",
                 (outputs["dco_run"], outputs["div_clear"], outputs["pfd_clear"]) == (0, 1, 1),
                 outputs)
    await loop.step()
    await loop.run(100)
    record.check("no unknown output bit at either edge, in reset or after", loop.unknown_samples == 0,
                 loop.first_unknown or f"{loop.cycle} cycles")
    loop.report_comparison()
    record.done()


@cocotb.test()
async def register_abuse(dut):
    record = Record("register_abuse")
    loop = Loop(dut, record)
    loop.plant = Plant(corner_parameters("ss_hot"), 16, seed=12)
    await loop.start()
    await loop.run(20)
    control_before = await loop.read(ADDR_CONTROL)

    refused = {"ratio 0": control_word(0), "ratio 13": control_word(13),
               "ratio 19": control_word(19), "ratio 31": control_word(31),
               "duty 90 %": control_word(16, duty=9), "duty 20 %": control_word(16, duty=2),
               "duty 80 %": control_word(16, duty=8)}
    for label, word in refused.items():
        await loop.write(ADDR_CONTROL, word)
        await loop.step()
        error = loop.rtl["reg_error"]
        ratio = loop.rtl["div_ratio"]
        control = await loop.read(ADDR_CONTROL)
        record.check(f"{label}: refused with reg_error, old value kept",
                     error == 1 and ratio == 16 and control == control_before,
                     f"reg_error {error}, div_ratio {ratio}, control {control:#06x}")
        await loop.write(ADDR_STATUS, STATUS_REG_ERROR)
        await loop.step()
        record.check(f"{label}: reg_error cleared by the status write", loop.rtl["reg_error"] == 0)

    for label, address in (("dco code register", ADDR_DCO_CODE), ("unmapped address", 0xF)):
        await loop.write(address, 0x1234)
        await loop.step()
        record.check(f"write to the {label} refused with reg_error", loop.rtl["reg_error"] == 1)
        await loop.write(ADDR_STATUS, STATUS_REG_ERROR)

    await loop.write(ADDR_CONTROL, control_word(15, duty=4))
    await loop.step()
    record.check("ratio 15 and duty 40 % accepted",
                 loop.rtl["reg_error"] == 0 and loop.rtl["div_ratio"] == 15,
                 f"reg_error {loop.rtl['reg_error']}, div_ratio {loop.rtl['div_ratio']}")
    await loop.run(50)
    loop.report_comparison()
    record.done()
