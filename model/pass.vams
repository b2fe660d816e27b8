// pass device, drain current ipass from vsg, vsd and vsb (model/pass_fit.py evaluate)
begin : pass_device
    real vt, even, depletion, depth, slope, threshold, forward, reverse, drive, ceiling, ratio, effective;
    real level, w, y, u, tail, charge_forward, charge_reverse;
    real degradation, modulation, inversion, channel, lateral, grow, fall;

    vt = $vt;

    // body effect, depletion held positive
    even = sqrt(vsd * vsd + 0.01 * 0.01) - 0.01;
    depletion = phi - vsb;
    depletion = 0.5 * (depletion + sqrt(depletion * depletion + 0.02 * 0.02));
    depth = sqrt(depletion);
    slope = n0 + 0.5 * gamma * (1 / depth - 1 / sqrt(phi));
    threshold = vt0 + gamma * (depth - sqrt(phi)) - sigma * even;

    // forward charge: 2 q + ln q = forward, Winitzki's start and three Newton steps
    forward = (vsg - threshold) / (slope * vt);
    level = forward + ln(2.0) + 200;
    y = exp(-abs(level));
    u = 1 + y;
    tail = (u == 1) ? y : ln(u) * y / (u - 1);
    level = -200 + ((level > 0) ? level + tail : tail);
    y = exp(-abs(level));
    u = 1 + y;
    tail = (u == 1) ? y : ln(u) * y / (u - 1);
    w = (level > 0) ? level + tail : tail;
    w = w * (1 - ln(1 + w) / (2 + w));
    w = w * (1 - ln(w) + level) / (1 + w);
    w = w * (1 - ln(w) + level) / (1 + w);
    w = w * (1 - ln(w) + level) / (1 + w);
    charge_forward = 0.5 * w;

    // reverse charge at a drain voltage that velocity saturation caps
    drive = 2 * vt * charge_forward;
    ceiling = ec * drive / (ec + drive) + 6.0 * vt;
    ratio = (vsd * vsd + 1e-20) / (ceiling * ceiling);
    effective = vsd / pow(1 + pow(ratio, 0.5 * knee), 1 / knee);
    reverse = forward - effective / vt;
    level = reverse + ln(2.0) + 200;
    y = exp(-abs(level));
    u = 1 + y;
    tail = (u == 1) ? y : ln(u) * y / (u - 1);
    level = -200 + ((level > 0) ? level + tail : tail);
    y = exp(-abs(level));
    u = 1 + y;
    tail = (u == 1) ? y : ln(u) * y / (u - 1);
    w = (level > 0) ? level + tail : tail;
    w = w * (1 - ln(1 + w) / (2 + w));
    w = w * (1 - ln(w) + level) / (1 + w);
    w = w * (1 - ln(w) + level) / (1 + w);
    w = w * (1 - ln(w) + level) / (1 + w);
    charge_reverse = 0.5 * w;

    // mobility and channel-length modulation
    degradation = 1 + theta * slope * vt * (charge_forward + charge_reverse);
    modulation = 1 + lam * vclm * ln(1 + even / vclm);
    inversion = charge_forward * (charge_forward + 1) - charge_reverse * (charge_reverse + 1);
    channel = 2 * slope * kp * vt * vt * inversion * modulation / degradation;

    // lateral PNP from the forward-biased well, exponentials straight above 40
    grow = (vsb / vt > 40) ? exp(40.0) * (1 + vsb / vt - 40) : exp(vsb / vt);
    fall = (-vsd / vt > 40) ? exp(40.0) * (1 - vsd / vt - 40) : exp(-vsd / vt);
    lateral = ipnp * grow * (1 - fall);
    ipass = channel + lateral;
end
