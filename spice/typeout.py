"""Types out the regular SPICE levels: the column, the control block and the macro top.

Run `python3 spice/typeout.py` after a change here; column.spice, control.spice and daecol.spice are its output.
decoder.spice and delay_line.spice are hand-written.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
STAMP = "* Typed out by spice/typeout.py; edit that, not this file."
WORDS = BITS = 16


def names(stem, count=16):
    return " ".join(f"{stem}{i}" for i in range(count))


def column():
    lines = [STAMP, f".subckt column {names('WL')} PCH_B SAE WR DIN SA_Q SA_QB VDD VSS", ""]
    lines += ["* precharge at the top", "xpre bl blb PCH_B VDD precharge", "", "* bit cells"]
    lines += [f"xb{i} bl blb WL{i} VDD VSS bitcell" for i in range(WORDS)]
    lines += ["", "* driver at the bottom", "xdrv bl blb SAE WR DIN PCH_B SA_Q SA_QB VDD VSS driver", ""]
    lines += ["* bitline wire",
              "* Metal2 at about 0.2 fF/um over a 2 um cell pitch gives 0.4 fF a cell on each line.",
              "* The 3 um runs into the precharge and into the driver add 0.6 fF each.",
              "xcbl_pre bl VSS cparasitic c=0.6f", "xcblb_pre blb VSS cparasitic c=0.6f"]
    for i in range(WORDS):
        lines += [f"xcbl{i} bl VSS cparasitic c=0.4f", f"xcblb{i} blb VSS cparasitic c=0.4f"]
    lines += ["xcbl_drv bl VSS cparasitic c=0.6f", "xcblb_drv blb VSS cparasitic c=0.6f", "", ".ends column"]
    return lines


CONTROL_PORTS = ["CLK CEN WE A0 A1 A2 A3 " + names("D"), "LINE " + names("SA_Q"), names("SA_QB"),
                 "START RBUSY A_L0 A_L1 A_L2 A_L3 WLEN PCH_B WR SAE", names("DIN"), names("Q"), "VDD VSS"]


def control():
    lines = [STAMP, """
* Output latch of one column. Set and reset are gated by the active-low sense enable, so a write, which pulls
* one of SA_Q/SA_QB low through the driver, leaves Q alone.
.subckt out_latch SA_Q SA_QB SAEB Q VDD VSS
xset s SA_QB SAEB VDD VSS sg13g2_nor2_1
xreset r SA_Q SAEB VDD VSS sg13g2_nor2_1
xhold qi r qn VDD VSS sg13g2_nor2_1
xholdn qn s qi VDD VSS sg13g2_nor2_1
xout Q qn VDD VSS sg13g2_inv_1
.ends out_latch
"""]
    # ngspice loses the supply of a subcircuit with more than 100 ports once any .param is defined, so the
    # clock gate output stays inside.
    lines.append(".subckt control " + CONTROL_PORTS[0])
    lines += ["+ " + group for group in CONTROL_PORTS[1:]]
    lines.append("""
* clock buffer
xclkn clkn CLK VDD VSS sg13g2_inv_2
xclkb clkb clkn VDD VSS sg13g2_inv_4

* Input latches are open only while CLK is low and the last access has ended: clock gate, RBUSY, SAE and the
* wordline enable all low, so WR is low too. An input that changes right after the hold time then never reaches a
* wordline, the driver or the address of a read that outlives the clock's high phase. The latches do not wait
* for the precharge's delayed wordline enable: with WLEN low no wordline can rise whatever the address, and at
* ss hot, code 15, that delay left the latched inputs only about 0.1 ns ahead of the next edge.
* The delay gates ahead of the latches give the hold time its margin, because the latches close three gates
* after CLK.
xidle_fast idle_fast SAE WLEN VDD VSS sg13g2_nor2_1
xbusy_fast busy_fast idle_access idle_fast VDD VSS sg13g2_nand2_1
xopen open CLK busy_fast VDD VSS sg13g2_nor2_2""")
    for pin, latched in [("CEN", "cen_l"), ("WE", "we_l"), *((f"A{i}", f"A_L{i}") for i in range(4)),
                         *((f"D{i}", f"DIN{i}") for i in range(BITS))]:
        lines.append(f"xhold_{pin.lower()} {pin.lower()}_h {pin} VDD VSS sg13g2_dlygate4sd1_1")
        lines.append(f"xlatch_{pin.lower()} {latched} {pin.lower()}_h open VDD VSS sg13g2_dlhq_1")
    lines.append("""
* clock gate
xreq req cen_l VDD VSS sg13g2_inv_1
xgon gon clkb req VDD VSS sg13g2_nand2_2
xgo go gon VDD VSS sg13g2_inv_4

* read busy: set at the clock edge of a read, cleared once the output latches have captured
xrd rd cen_l we_l VDD VSS sg13g2_nor2_1
xbusy RBUSY rbusyn clkb rd capturedn VDD VSS sg13g2_dfrbp_1
xcapture capturedn saen VDD VSS sg13g2_dlygate4sd1_1

* START leads the clock gate and is held by RBUSY until the read ends
xstart START clkn rbusyn VDD VSS sg13g2_nand2_2

* sense enable
xsaen saen LINE RBUSY VDD VSS sg13g2_nand2_2
xsae SAE saen VDD VSS sg13g2_inv_8
xsaeb saeb SAE VDD VSS sg13g2_inv_4

* Wordline enable. A write follows the clock gate, a read holds its wordline from RBUSY until its own sense
* enable. Both wait for the precharge to be off. A read's wordline waits a further delay gate, so that the
* sense enable of code 0 comes before the wordline opens the cell at every corner. RBUSY itself ends the
* wordline, so the read cannot restart when RBUSY clears ahead of its delayed copy.
xwa wa go we_l VDD VSS sg13g2_nand2_1
xrbusy_d rbusy_d RBUSY VDD VSS sg13g2_dlygate4sd1_1
xwr_read wr_read RBUSY rbusy_d saen VDD VSS sg13g2_nand3_1
xwany wany wa wr_read VDD VSS sg13g2_nand2_1
xwlenb wlenb wany PCH_B VDD VSS sg13g2_nand2_1
xwlen WLEN wlenb VDD VSS sg13g2_inv_4

* Precharge interlock. The delayed WLEN covers the decoder's delay, so the precharge starts only after the
* wordline is down. The OR is split in two levels because a NOR4's stacked pull-up took 0.9 ns at ss cold.
xwlend wlen_d WLEN VDD VSS sg13g2_dlygate4sd2_1
xidle_access idle_access go RBUSY VDD VSS sg13g2_nor2_1
xidle_read idle_read SAE wlen_d VDD VSS sg13g2_nor2_1
xbusy_any busy_any idle_access idle_read VDD VSS sg13g2_nand2_1
xpch PCH_B busy_any VDD VSS sg13g2_buf_8

* write enable
xpchn pchn PCH_B VDD VSS sg13g2_inv_1
xwr0 wr0 wa pchn VDD VSS sg13g2_nor2_1
xwr WR wr0 VDD VSS sg13g2_buf_8

* output latches""")
    lines += [f"xq{i} SA_Q{i} SA_QB{i} saeb Q{i} VDD VSS out_latch" for i in range(BITS)]
    lines.append(".ends control")
    return lines


def daecol():
    wordlines = names("wl")
    lines = [STAMP, "", ".subckt daecol CLK CEN WE A0 A1 A2 A3 " + names("D"), f"+ TRIM0 TRIM1 TRIM2 TRIM3 {names('Q')} VDD VSS", ""]
    lines += ["xctl CLK CEN WE A0 A1 A2 A3 " + names("D"), "+ line " + names("sa_q"), "+ " + names("sa_qb"),
              "+ start rbusy a_l0 a_l1 a_l2 a_l3 wlen pch_b wr sae", "+ " + names("din"), f"+ {names('Q')} VDD VSS control", ""]
    lines += ["xline start TRIM0 TRIM1 TRIM2 TRIM3 line VDD VSS delay_line", ""]
    lines += [f"xdec a_l0 a_l1 a_l2 a_l3 wlen {wordlines} VDD VSS decoder", ""]
    lines += [f"xcol{j} {wordlines} pch_b sae wr din{j} sa_q{j} sa_qb{j} VDD VSS column" for j in range(BITS)]
    lines += ["", "* Wire loads. A wordline and the column-wide controls run across 16 columns of about 2.6 um on Metal1",
              "* or Metal3, about 45 um at 0.2 fF/um. The data and delay-line nets are local."]
    lines += [f"xcwl{i} wl{i} VSS cparasitic c=9f" for i in range(WORDS)]
    lines += [f"xc{net} {net} VSS cparasitic c=9f" for net in ("pch_b", "sae", "wr")]
    lines += [f"xcdin{j} din{j} VSS cparasitic c=1f" for j in range(BITS)]
    lines += ["xcline line VSS cparasitic c=2f", "xcstart start VSS cparasitic c=2f", ".ends daecol"]
    return lines


FILES = {"column.spice": column, "control.spice": control, "daecol.spice": daecol}


def main(argv):
    stale = []
    for name, build in FILES.items():
        text = "\n".join(build()) + "\n"
        path = HERE / name
        if "--check" in argv:
            if not path.exists() or path.read_text() != text:
                stale.append(name)
        else:
            path.write_text(text)
    if stale:
        print("stale netlists, run python3 spice/typeout.py: " + " ".join(stale))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
