* least-squares line through line_x and line_y, and each point's residue from it
let line_x_mean = mean(line_x)
let line_y_mean = mean(line_y)
let line_slope = mean((line_x - line_x_mean) * (line_y - line_y_mean)) / mean((line_x - line_x_mean) * (line_x - line_x_mean))
let line_offset = line_y_mean - line_slope * line_x_mean
let line_residual = line_y - line_offset - line_slope * line_x
