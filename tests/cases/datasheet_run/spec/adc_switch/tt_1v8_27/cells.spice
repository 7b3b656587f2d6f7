* The cells of bench adc_switch
