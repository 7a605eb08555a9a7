class ToneBench:
    load = "rload rf_out 0 50"
    ground_lead_h = 0.0
