Priham pair unit: Vbe spread of 96 npn13G2 units at the pair current density

* 96 diode-connected units at 62 uA, the pair units' mean current, and 96 at 6.2 uA
i0 0 b0 62u
xq0 b0 b0 0 0 npn13G2 Nx=1
il0 0 bl0 6.2u
xql0 bl0 bl0 0 0 npn13G2 Nx=1
i1 0 b1 62u
xq1 b1 b1 0 0 npn13G2 Nx=1
il1 0 bl1 6.2u
xql1 bl1 bl1 0 0 npn13G2 Nx=1
i2 0 b2 62u
xq2 b2 b2 0 0 npn13G2 Nx=1
il2 0 bl2 6.2u
xql2 bl2 bl2 0 0 npn13G2 Nx=1
i3 0 b3 62u
xq3 b3 b3 0 0 npn13G2 Nx=1
il3 0 bl3 6.2u
xql3 bl3 bl3 0 0 npn13G2 Nx=1
i4 0 b4 62u
xq4 b4 b4 0 0 npn13G2 Nx=1
il4 0 bl4 6.2u
xql4 bl4 bl4 0 0 npn13G2 Nx=1
i5 0 b5 62u
xq5 b5 b5 0 0 npn13G2 Nx=1
il5 0 bl5 6.2u
xql5 bl5 bl5 0 0 npn13G2 Nx=1
i6 0 b6 62u
xq6 b6 b6 0 0 npn13G2 Nx=1
il6 0 bl6 6.2u
xql6 bl6 bl6 0 0 npn13G2 Nx=1
i7 0 b7 62u
xq7 b7 b7 0 0 npn13G2 Nx=1
il7 0 bl7 6.2u
xql7 bl7 bl7 0 0 npn13G2 Nx=1
i8 0 b8 62u
xq8 b8 b8 0 0 npn13G2 Nx=1
il8 0 bl8 6.2u
xql8 bl8 bl8 0 0 npn13G2 Nx=1
i9 0 b9 62u
xq9 b9 b9 0 0 npn13G2 Nx=1
il9 0 bl9 6.2u
xql9 bl9 bl9 0 0 npn13G2 Nx=1
i10 0 b10 62u
xq10 b10 b10 0 0 npn13G2 Nx=1
il10 0 bl10 6.2u
xql10 bl10 bl10 0 0 npn13G2 Nx=1
i11 0 b11 62u
xq11 b11 b11 0 0 npn13G2 Nx=1
il11 0 bl11 6.2u
xql11 bl11 bl11 0 0 npn13G2 Nx=1
i12 0 b12 62u
xq12 b12 b12 0 0 npn13G2 Nx=1
il12 0 bl12 6.2u
xql12 bl12 bl12 0 0 npn13G2 Nx=1
i13 0 b13 62u
xq13 b13 b13 0 0 npn13G2 Nx=1
il13 0 bl13 6.2u
xql13 bl13 bl13 0 0 npn13G2 Nx=1
i14 0 b14 62u
xq14 b14 b14 0 0 npn13G2 Nx=1
il14 0 bl14 6.2u
xql14 bl14 bl14 0 0 npn13G2 Nx=1
i15 0 b15 62u
xq15 b15 b15 0 0 npn13G2 Nx=1
il15 0 bl15 6.2u
xql15 bl15 bl15 0 0 npn13G2 Nx=1
i16 0 b16 62u
xq16 b16 b16 0 0 npn13G2 Nx=1
il16 0 bl16 6.2u
xql16 bl16 bl16 0 0 npn13G2 Nx=1
i17 0 b17 62u
xq17 b17 b17 0 0 npn13G2 Nx=1
il17 0 bl17 6.2u
xql17 bl17 bl17 0 0 npn13G2 Nx=1
i18 0 b18 62u
xq18 b18 b18 0 0 npn13G2 Nx=1
il18 0 bl18 6.2u
xql18 bl18 bl18 0 0 npn13G2 Nx=1
i19 0 b19 62u
xq19 b19 b19 0 0 npn13G2 Nx=1
il19 0 bl19 6.2u
xql19 bl19 bl19 0 0 npn13G2 Nx=1
i20 0 b20 62u
xq20 b20 b20 0 0 npn13G2 Nx=1
il20 0 bl20 6.2u
xql20 bl20 bl20 0 0 npn13G2 Nx=1
i21 0 b21 62u
xq21 b21 b21 0 0 npn13G2 Nx=1
il21 0 bl21 6.2u
xql21 bl21 bl21 0 0 npn13G2 Nx=1
i22 0 b22 62u
xq22 b22 b22 0 0 npn13G2 Nx=1
il22 0 bl22 6.2u
xql22 bl22 bl22 0 0 npn13G2 Nx=1
i23 0 b23 62u
xq23 b23 b23 0 0 npn13G2 Nx=1
il23 0 bl23 6.2u
xql23 bl23 bl23 0 0 npn13G2 Nx=1
i24 0 b24 62u
xq24 b24 b24 0 0 npn13G2 Nx=1
il24 0 bl24 6.2u
xql24 bl24 bl24 0 0 npn13G2 Nx=1
i25 0 b25 62u
xq25 b25 b25 0 0 npn13G2 Nx=1
il25 0 bl25 6.2u
xql25 bl25 bl25 0 0 npn13G2 Nx=1
i26 0 b26 62u
xq26 b26 b26 0 0 npn13G2 Nx=1
il26 0 bl26 6.2u
xql26 bl26 bl26 0 0 npn13G2 Nx=1
i27 0 b27 62u
xq27 b27 b27 0 0 npn13G2 Nx=1
il27 0 bl27 6.2u
xql27 bl27 bl27 0 0 npn13G2 Nx=1
i28 0 b28 62u
xq28 b28 b28 0 0 npn13G2 Nx=1
il28 0 bl28 6.2u
xql28 bl28 bl28 0 0 npn13G2 Nx=1
i29 0 b29 62u
xq29 b29 b29 0 0 npn13G2 Nx=1
il29 0 bl29 6.2u
xql29 bl29 bl29 0 0 npn13G2 Nx=1
i30 0 b30 62u
xq30 b30 b30 0 0 npn13G2 Nx=1
il30 0 bl30 6.2u
xql30 bl30 bl30 0 0 npn13G2 Nx=1
i31 0 b31 62u
xq31 b31 b31 0 0 npn13G2 Nx=1
il31 0 bl31 6.2u
xql31 bl31 bl31 0 0 npn13G2 Nx=1
i32 0 b32 62u
xq32 b32 b32 0 0 npn13G2 Nx=1
il32 0 bl32 6.2u
xql32 bl32 bl32 0 0 npn13G2 Nx=1
i33 0 b33 62u
xq33 b33 b33 0 0 npn13G2 Nx=1
il33 0 bl33 6.2u
xql33 bl33 bl33 0 0 npn13G2 Nx=1
i34 0 b34 62u
xq34 b34 b34 0 0 npn13G2 Nx=1
il34 0 bl34 6.2u
xql34 bl34 bl34 0 0 npn13G2 Nx=1
i35 0 b35 62u
xq35 b35 b35 0 0 npn13G2 Nx=1
il35 0 bl35 6.2u
xql35 bl35 bl35 0 0 npn13G2 Nx=1
i36 0 b36 62u
xq36 b36 b36 0 0 npn13G2 Nx=1
il36 0 bl36 6.2u
xql36 bl36 bl36 0 0 npn13G2 Nx=1
i37 0 b37 62u
xq37 b37 b37 0 0 npn13G2 Nx=1
il37 0 bl37 6.2u
xql37 bl37 bl37 0 0 npn13G2 Nx=1
i38 0 b38 62u
xq38 b38 b38 0 0 npn13G2 Nx=1
il38 0 bl38 6.2u
xql38 bl38 bl38 0 0 npn13G2 Nx=1
i39 0 b39 62u
xq39 b39 b39 0 0 npn13G2 Nx=1
il39 0 bl39 6.2u
xql39 bl39 bl39 0 0 npn13G2 Nx=1
i40 0 b40 62u
xq40 b40 b40 0 0 npn13G2 Nx=1
il40 0 bl40 6.2u
xql40 bl40 bl40 0 0 npn13G2 Nx=1
i41 0 b41 62u
xq41 b41 b41 0 0 npn13G2 Nx=1
il41 0 bl41 6.2u
xql41 bl41 bl41 0 0 npn13G2 Nx=1
i42 0 b42 62u
xq42 b42 b42 0 0 npn13G2 Nx=1
il42 0 bl42 6.2u
xql42 bl42 bl42 0 0 npn13G2 Nx=1
i43 0 b43 62u
xq43 b43 b43 0 0 npn13G2 Nx=1
il43 0 bl43 6.2u
xql43 bl43 bl43 0 0 npn13G2 Nx=1
i44 0 b44 62u
xq44 b44 b44 0 0 npn13G2 Nx=1
il44 0 bl44 6.2u
xql44 bl44 bl44 0 0 npn13G2 Nx=1
i45 0 b45 62u
xq45 b45 b45 0 0 npn13G2 Nx=1
il45 0 bl45 6.2u
xql45 bl45 bl45 0 0 npn13G2 Nx=1
i46 0 b46 62u
xq46 b46 b46 0 0 npn13G2 Nx=1
il46 0 bl46 6.2u
xql46 bl46 bl46 0 0 npn13G2 Nx=1
i47 0 b47 62u
xq47 b47 b47 0 0 npn13G2 Nx=1
il47 0 bl47 6.2u
xql47 bl47 bl47 0 0 npn13G2 Nx=1
i48 0 b48 62u
xq48 b48 b48 0 0 npn13G2 Nx=1
il48 0 bl48 6.2u
xql48 bl48 bl48 0 0 npn13G2 Nx=1
i49 0 b49 62u
xq49 b49 b49 0 0 npn13G2 Nx=1
il49 0 bl49 6.2u
xql49 bl49 bl49 0 0 npn13G2 Nx=1
i50 0 b50 62u
xq50 b50 b50 0 0 npn13G2 Nx=1
il50 0 bl50 6.2u
xql50 bl50 bl50 0 0 npn13G2 Nx=1
i51 0 b51 62u
xq51 b51 b51 0 0 npn13G2 Nx=1
il51 0 bl51 6.2u
xql51 bl51 bl51 0 0 npn13G2 Nx=1
i52 0 b52 62u
xq52 b52 b52 0 0 npn13G2 Nx=1
il52 0 bl52 6.2u
xql52 bl52 bl52 0 0 npn13G2 Nx=1
i53 0 b53 62u
xq53 b53 b53 0 0 npn13G2 Nx=1
il53 0 bl53 6.2u
xql53 bl53 bl53 0 0 npn13G2 Nx=1
i54 0 b54 62u
xq54 b54 b54 0 0 npn13G2 Nx=1
il54 0 bl54 6.2u
xql54 bl54 bl54 0 0 npn13G2 Nx=1
i55 0 b55 62u
xq55 b55 b55 0 0 npn13G2 Nx=1
il55 0 bl55 6.2u
xql55 bl55 bl55 0 0 npn13G2 Nx=1
i56 0 b56 62u
xq56 b56 b56 0 0 npn13G2 Nx=1
il56 0 bl56 6.2u
xql56 bl56 bl56 0 0 npn13G2 Nx=1
i57 0 b57 62u
xq57 b57 b57 0 0 npn13G2 Nx=1
il57 0 bl57 6.2u
xql57 bl57 bl57 0 0 npn13G2 Nx=1
i58 0 b58 62u
xq58 b58 b58 0 0 npn13G2 Nx=1
il58 0 bl58 6.2u
xql58 bl58 bl58 0 0 npn13G2 Nx=1
i59 0 b59 62u
xq59 b59 b59 0 0 npn13G2 Nx=1
il59 0 bl59 6.2u
xql59 bl59 bl59 0 0 npn13G2 Nx=1
i60 0 b60 62u
xq60 b60 b60 0 0 npn13G2 Nx=1
il60 0 bl60 6.2u
xql60 bl60 bl60 0 0 npn13G2 Nx=1
i61 0 b61 62u
xq61 b61 b61 0 0 npn13G2 Nx=1
il61 0 bl61 6.2u
xql61 bl61 bl61 0 0 npn13G2 Nx=1
i62 0 b62 62u
xq62 b62 b62 0 0 npn13G2 Nx=1
il62 0 bl62 6.2u
xql62 bl62 bl62 0 0 npn13G2 Nx=1
i63 0 b63 62u
xq63 b63 b63 0 0 npn13G2 Nx=1
il63 0 bl63 6.2u
xql63 bl63 bl63 0 0 npn13G2 Nx=1
i64 0 b64 62u
xq64 b64 b64 0 0 npn13G2 Nx=1
il64 0 bl64 6.2u
xql64 bl64 bl64 0 0 npn13G2 Nx=1
i65 0 b65 62u
xq65 b65 b65 0 0 npn13G2 Nx=1
il65 0 bl65 6.2u
xql65 bl65 bl65 0 0 npn13G2 Nx=1
i66 0 b66 62u
xq66 b66 b66 0 0 npn13G2 Nx=1
il66 0 bl66 6.2u
xql66 bl66 bl66 0 0 npn13G2 Nx=1
i67 0 b67 62u
xq67 b67 b67 0 0 npn13G2 Nx=1
il67 0 bl67 6.2u
xql67 bl67 bl67 0 0 npn13G2 Nx=1
i68 0 b68 62u
xq68 b68 b68 0 0 npn13G2 Nx=1
il68 0 bl68 6.2u
xql68 bl68 bl68 0 0 npn13G2 Nx=1
i69 0 b69 62u
xq69 b69 b69 0 0 npn13G2 Nx=1
il69 0 bl69 6.2u
xql69 bl69 bl69 0 0 npn13G2 Nx=1
i70 0 b70 62u
xq70 b70 b70 0 0 npn13G2 Nx=1
il70 0 bl70 6.2u
xql70 bl70 bl70 0 0 npn13G2 Nx=1
i71 0 b71 62u
xq71 b71 b71 0 0 npn13G2 Nx=1
il71 0 bl71 6.2u
xql71 bl71 bl71 0 0 npn13G2 Nx=1
i72 0 b72 62u
xq72 b72 b72 0 0 npn13G2 Nx=1
il72 0 bl72 6.2u
xql72 bl72 bl72 0 0 npn13G2 Nx=1
i73 0 b73 62u
xq73 b73 b73 0 0 npn13G2 Nx=1
il73 0 bl73 6.2u
xql73 bl73 bl73 0 0 npn13G2 Nx=1
i74 0 b74 62u
xq74 b74 b74 0 0 npn13G2 Nx=1
il74 0 bl74 6.2u
xql74 bl74 bl74 0 0 npn13G2 Nx=1
i75 0 b75 62u
xq75 b75 b75 0 0 npn13G2 Nx=1
il75 0 bl75 6.2u
xql75 bl75 bl75 0 0 npn13G2 Nx=1
i76 0 b76 62u
xq76 b76 b76 0 0 npn13G2 Nx=1
il76 0 bl76 6.2u
xql76 bl76 bl76 0 0 npn13G2 Nx=1
i77 0 b77 62u
xq77 b77 b77 0 0 npn13G2 Nx=1
il77 0 bl77 6.2u
xql77 bl77 bl77 0 0 npn13G2 Nx=1
i78 0 b78 62u
xq78 b78 b78 0 0 npn13G2 Nx=1
il78 0 bl78 6.2u
xql78 bl78 bl78 0 0 npn13G2 Nx=1
i79 0 b79 62u
xq79 b79 b79 0 0 npn13G2 Nx=1
il79 0 bl79 6.2u
xql79 bl79 bl79 0 0 npn13G2 Nx=1
i80 0 b80 62u
xq80 b80 b80 0 0 npn13G2 Nx=1
il80 0 bl80 6.2u
xql80 bl80 bl80 0 0 npn13G2 Nx=1
i81 0 b81 62u
xq81 b81 b81 0 0 npn13G2 Nx=1
il81 0 bl81 6.2u
xql81 bl81 bl81 0 0 npn13G2 Nx=1
i82 0 b82 62u
xq82 b82 b82 0 0 npn13G2 Nx=1
il82 0 bl82 6.2u
xql82 bl82 bl82 0 0 npn13G2 Nx=1
i83 0 b83 62u
xq83 b83 b83 0 0 npn13G2 Nx=1
il83 0 bl83 6.2u
xql83 bl83 bl83 0 0 npn13G2 Nx=1
i84 0 b84 62u
xq84 b84 b84 0 0 npn13G2 Nx=1
il84 0 bl84 6.2u
xql84 bl84 bl84 0 0 npn13G2 Nx=1
i85 0 b85 62u
xq85 b85 b85 0 0 npn13G2 Nx=1
il85 0 bl85 6.2u
xql85 bl85 bl85 0 0 npn13G2 Nx=1
i86 0 b86 62u
xq86 b86 b86 0 0 npn13G2 Nx=1
il86 0 bl86 6.2u
xql86 bl86 bl86 0 0 npn13G2 Nx=1
i87 0 b87 62u
xq87 b87 b87 0 0 npn13G2 Nx=1
il87 0 bl87 6.2u
xql87 bl87 bl87 0 0 npn13G2 Nx=1
i88 0 b88 62u
xq88 b88 b88 0 0 npn13G2 Nx=1
il88 0 bl88 6.2u
xql88 bl88 bl88 0 0 npn13G2 Nx=1
i89 0 b89 62u
xq89 b89 b89 0 0 npn13G2 Nx=1
il89 0 bl89 6.2u
xql89 bl89 bl89 0 0 npn13G2 Nx=1
i90 0 b90 62u
xq90 b90 b90 0 0 npn13G2 Nx=1
il90 0 bl90 6.2u
xql90 bl90 bl90 0 0 npn13G2 Nx=1
i91 0 b91 62u
xq91 b91 b91 0 0 npn13G2 Nx=1
il91 0 bl91 6.2u
xql91 bl91 bl91 0 0 npn13G2 Nx=1
i92 0 b92 62u
xq92 b92 b92 0 0 npn13G2 Nx=1
il92 0 bl92 6.2u
xql92 bl92 bl92 0 0 npn13G2 Nx=1
i93 0 b93 62u
xq93 b93 b93 0 0 npn13G2 Nx=1
il93 0 bl93 6.2u
xql93 bl93 bl93 0 0 npn13G2 Nx=1
i94 0 b94 62u
xq94 b94 b94 0 0 npn13G2 Nx=1
il94 0 bl94 6.2u
xql94 bl94 bl94 0 0 npn13G2 Nx=1
i95 0 b95 62u
xq95 b95 b95 0 0 npn13G2 Nx=1
il95 0 bl95 6.2u
xql95 bl95 bl95 0 0 npn13G2 Nx=1

.control
op
let vh = vector(96)
let vl = vector(96)
let k = 0
repeat 96
  let vh[k] = v(b$&k)
  let vl[k] = v(bl$&k)
  let k = k + 1
end
let sh = sqrt(mean((vh - mean(vh))^2))*1e3
let sl = sqrt(mean((vl - mean(vl))^2))*1e3
echo "unit_vbe_sigma_mv = $&sh"
echo "unit_vbe_sigma_low_mv = $&sl"
.endc

.end
