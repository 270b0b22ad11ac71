* apply the offset-binary code u (0 to 255) to the trim pins, two's complement with the msb inverted
foreach pin 0 1 2 3 4 5 6 7
  let level = floor(u / 2^$pin) - 2 * floor(u / 2^($pin + 1))
  if $pin = 7
    let level = 1 - level
  end
  let volts = level * avdd_level
  alter vt$pin dc = $&volts
end
