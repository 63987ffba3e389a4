* inputs: dc current into the input pins at the highest code, over temperature and supply

.param amp=0 freq=2k
.include fixture.inc
xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf
vdd vdd 0 {vdd}

.control
* code 31 gives the highest vg and so the largest cell current of any code
let largest = 0
* the loop variable must not be called temp, which option temp would read as a string
foreach degrees -40 85
  option temp=$degrees
  foreach supply 3.0 3.6
    alter vdd $supply
    alter vtrim0 $supply
    alter vtrim1 $supply
    alter vtrim2 $supply
    alter vtrim3 $supply
    alter vtrim4 $supply
    op
    let current = -i(vsigp) * 1e6
    echo "input at $degrees C, $supply V: $&current uA"
    set current_text = "$&current"
    setplot const
    if $current_text > largest
      let largest = $current_text
    end
  end
end
echo "input_max_ua = $&largest"
.endc

.end
