# ============================================================
# blocks_garbled.tcl  Test input: an unbalanced brace
# ============================================================

set source {test input, not measured}

set corners {
    tt_cold { fine_c_on_af 1000 fine_c_off_af 640 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 40 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 2 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1 decoder_ileak_na 100 }
    tt_room { fine_c_on_af 1000 fine_c_off_af 640 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 40 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 2 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1 decoder_ileak_na 100 }
    tt_hot { fine_c_on_af 1000 fine_c_off_af 640 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 40 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 2 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1 decoder_ileak_na 100 }
    ss_cold { fine_c_on_af 1000 fine_c_off_af 640 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 40 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 2 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1 decoder_ileak_na 100 }
    ss_room { fine_c_on_af 1000 fine_c_off_af 640 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 40 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 2 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1 decoder_ileak_na 100 }
    ss_hot { fine_c_on_af {1000 fine_c_off_af 640 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 40 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 2 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1 }
    ff_cold { fine_c_on_af 1000 fine_c_off_af 640 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 40 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 2 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1 decoder_ileak_na 100 }
    ff_room { fine_c_on_af 1000 fine_c_off_af 640 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 40 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 2 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1 decoder_ileak_na 100 }
    ff_hot { fine_c_on_af 1000 fine_c_off_af 640 fine_q_on 60 fine_q_off 300 fine_ileak_low_na 0.01 fine_ileak_high_na 0.01 fine_ileak_row_na 0.02 mim_cs_c_pf 40 mim_cs_cbot_ff 250 mim_cs_ctop_ff 20 mim_fine_c_pf 2 mim_fine_cbot_ff 12.5 mim_fine_ctop_ff 1 decoder_ileak_na 100 }
}
