# ============================================================
# blocks_small.tcl  Test input: block figures at every corner
# ============================================================
#
# Made-up figures near the planning values of architecture 1.3,
# 1.4 and 4.3, for the report test; not measured.

set source {test input, not measured}

set corners {
    tt_cold { fine_c_on_af 1000 fine_c_off_af 640 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 40.0 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 2.00 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1.0 decoder_ileak_na 100 }
    tt_room { fine_c_on_af 1000 fine_c_off_af 640 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 39.98 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 2.00 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1.0 decoder_ileak_na 100 }
    tt_hot { fine_c_on_af 1000 fine_c_off_af 640 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 40.0 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 2.00 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1.0 decoder_ileak_na 100 }
    ss_cold { fine_c_on_af 960 fine_c_off_af 620 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 42.0 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 2.10 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1.0 decoder_ileak_na 100 }
    ss_room { fine_c_on_af 960 fine_c_off_af 620 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 42.0 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 2.10 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1.0 decoder_ileak_na 100 }
    ss_hot { fine_c_on_af 960 fine_c_off_af 620 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 42.0 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 2.10 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1.0 decoder_ileak_na 100 }
    ff_cold { fine_c_on_af 1040 fine_c_off_af 660 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 38.0 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 1.90 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1.0 decoder_ileak_na 100 }
    ff_room { fine_c_on_af 1040 fine_c_off_af 660 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 38.0 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 1.90 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1.0 decoder_ileak_na 100 }
    ff_hot { fine_c_on_af 1040 fine_c_off_af 660 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 38.0 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 1.90 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1.0 decoder_ileak_na 100 }
}
