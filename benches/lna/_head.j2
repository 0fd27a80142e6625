* {{ title }}  (view {{ view }}, corner {{ corner }})
{% for lib, section in libs %}.lib {{ lib }} {{ section }}
{% endfor %}.include {{ cpw_lib }}
.include {{ dut }}
.include {{ bench }}
